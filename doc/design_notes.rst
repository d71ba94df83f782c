.. ----------------------------------------------------------------------------
.. design_notes.rst : design failures met on limner-rc, cause and fix
.. ----------------------------------------------------------------------------

=======================
limner-rc design notes
=======================

1. Design failures
==================

Each failure met while the first transistor cut was brought up is kept below with its cause and
its fix. Figures name the run that made them. Every figure here comes from the schematic.

1.1 Op-amp and common-mode feedback
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Outputs latched at 0.25 V with 25 % of the first-stage load under CMFB control.
     - The summing nodes pulled the pair's common mode down, its tail went into triode, and the
       CMFB had no authority left.
     - The first-stage loads are driven entirely by the CMFB.
   * - Loaded A0 of 52 dB.
     - The lvt pair's intrinsic gain is about 80, and the 3.6 kOhm load limits the second stage.
       A longer pair lost gm.
     - NMOS cascode on the pair, its gate biased from the tail through a replica diode.
   * - Miller compensation alone reached 143 MHz at tt, and a smaller Cc cost margin.
     - The output stage's gm was too low for the load.
     - Output sinks driven through 0.2 pF and 200 kOhm as well, about twice the output gm at the
       same current.
   * - The sink mirror ratio drifted over corners.
     - The sinks were not built like their diode.
     - Sinks are made of 1 um fingers identical to the diode.
   * - The CMFB settled 42 mV low.
     - The cascode bias stack took 5 uA of the tail.
     - Tail raised to 25 units.
   * - 23 deg of margin on INT2 at ss_cold.
     - A 1.9 kOhm nulling resistor, placed on INT3's output pole, held INT2's lightly loaded loop
       near 0 dB from 200 to 500 MHz.
     - 1.3 kOhm with a 0.81 pF Miller capacitor.
   * - The pair's cascode in triode at ss_cold.
     - Only 0.10 V was left across it with 0.2 V across the pair.
     - Bias stack resistor 40 kOhm reduced to 30 kOhm.

1.2 Bank and ladder
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The kit nfet failed with an undefined swx_nrds in a parametrised switch.
     - ngspice has no round() in subcircuit parameters.
     - floor(x + 0.5).
   * - "Mismatch of formal and actual parameters" once lrc_bank.sp was included twice.
     - ngspice ignores a redefined subcircuit, but garbles one that holds .param lines.
     - No .param lines in any bank subcircuit. Sizes are written on each device.
   * - A control-mode meas on vdb(outp,outn) found no vector.
     - meas in .control reads vectors only.
     - Gains are built with let first and measured from there.
   * - 0.189 ns R_on x C_bit at ss_cold, 6 % inside the 0.2 ns budget.
     - 16 um of switch per unit.
     - 20 um per unit, 0.154 ns at ss_cold (bank bench).
   * - Transistor targets at ss_hot 1.43, ss_cold 2.34 and ff_cold 14.40 with a 3.475 pF fixed
       part, too close to the 14.5 limit.
     - The 0.963 resistor scaling over-corrects, and the real slowdown is about 2.8 %.
     - Fixed part of 15 whole units (3.564 pF), which also removed the trim capacitor.
   * - vcm sat 61 mV high, and the filter transient took 7810 steps for 300 ns of a quiet
       circuit.
     - The kit's pw2dn parasitic diode model, placed for the switches' isolated p-well, gives
       tens of uA of erratic current at any bias.
     - The reverse-biased well junction is kept as its estimated capacitance. The same transient
       then takes 74 steps.

1.3 Bias, replica and comparator
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The bias stack and the replica mirror did not fit in 1.62 V.
     - pfet_01v8 has a threshold of about 1.0 V (1.16 V at ss_cold).
     - Both use pfet_01v8_lvt.
   * - A PMOS-input V/I amplifier left about 1 % loop error.
     - Its pair had 0.27 V against the mirror gate and a gain of 35.
     - An lvt NMOS pair with Vref near vdd/2, 55 dB of loop gain.
   * - 32 deg of margin in the V/I loop.
     - The pole at the replica resistor node sat near crossover.
     - A 10 pF MOS capacitor on the mirror gate (61 to 65 deg, vi_loop bench). A level-triggered
       boost adds tail current while the replica node is low, so the loop still slews in time.
   * - At ff_cold the first trial was 76 % off.
     - The rising mirror drains lifted the cascode gate through Cgs and cut the cascodes off, and
       the replica node overshot to 1.75 V.
     - The boost holds the cascode gate low, and it is pulled low when idle.
   * - -0.33 % loop error 400 ns after vi_en at ss_cold.
     - The boost enable rose through a 0.2 uA pull-up, and a 2 pF cap sat on the cascode bias.
     - The boost is on while idle, the cap is removed, and the cascode bias runs at 10 uA. Settling
       is within 0.07 %.
   * - 0.24 V across the mirror at ss_cold.
     - The cascode bias came from Ib x Rb with a constant-gm current.
     - A diode-connected lvt at high overdrive. Mirror droop from 0 to Vth is 0.19 % at most.
   * - The ibvi pin sat at 1.49 V at ss_cold.
     - A series switch on it barely conducted.
     - The switch is removed, and a pull-down takes the bias current when idle.
   * - 1.7 uA idle leakage at ff_hot, which also pulled the loop error to -0.42 %.
     - lvt switches in the idle path.
     - Standard-threshold switches and a series switch: 1 nA idle at tt, 0.4 uA at ff_hot.
   * - R_on x C_rep of 0.51 ns at ss_hot, and the window moved 0.2 ns over corners.
     - A 16 um reset switch.
     - 32 um, 0.26 ns at ss_hot (replica bench).
   * - 1 to 2 mV of comparator offset and memory through the divider.
     - About 45 fC of kickback a decision into vcap and vth.
     - Clock-driven devices cancel it on both inputs at the decision, and a delayed one on vth
       cancels the charge taken after it. Static offset is under 0.2 mV.
   * - A replica bench run took about 60 s.
     - A 10 ps step, and alterparam with reset re-reading the kit at every search step.
     - Steps of 0.1 to 0.2 ns, and the search alters the source's PWL vector.

1.4 Whole circuit and benches
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The calibration transient started with rst_n high and every flop undefined.
     - ngspice solves a transient's operating point from the DC values of its sources, not from
       their values at time 0.
     - rst_n and cal_en carry DC 0. The AC run sets cal_en high by alter and keeps rst_n low, so
       its operating point has no undefined flop either.
   * - The AC run after the calibration found no output vector.
     - A save list in .control applies to every later analysis.
     - The outputs are in the save list of the transient.
   * - The code read by the cal bench was 10.8, and the AC run drove code_in at 3.24 V.
     - In a let line of .control, ngspice takes ``>`` as output redirection, so a comparison
       became the bare voltage.
     - Comparisons in let lines use gt, ge, lt and le.
   * - The wait counter of the kit-cell logic skipped or repeated counts (20 to 23, 5 to 4), and
       the search ended 36 to 57 cycles after reset release where the RTL takes 46.
     - Time steps of up to 10 ns let ngspice step over the flops' internal transitions. The same
       netlist in Icarus with the kit's cell models counted correctly.
     - The step of every whole-circuit transient is held to 2 ns, which gives 46 cycles. The clock
       pin also drives one clkbuf_4, which drives the flops.
   * - The kit-cell logic alone took 38 s for 0.6 us of transient.
     - About 1100 BSIM4 devices switch at every clock edge, with about 40 time points a cycle.
     - KLU as solver and 1 ns clock edges, 18 s for the same run.
   * - The startup bench's power-up search at tt never raised cal_done before the second
       request, although vi_en fell after four strobes as at the end of a search.
     - Not found yet. The same deck with a 1 us ramp and the clock starting 0.5 us before the
       release gives 46 cycles, equal power-up and settled codes (6) and 0.11 us of bias settling.
     - Open. The four rows that read the startup bench are pending.
   * - At ff_hot the calibration transient never raises cal_done (cal and im3 benches).
     - Not found yet. A 0.5 ns step limit gives the same. trtol = 1 raises cal_done after 46
       cycles but finds code 11 (4.21 MHz) where the filter's own sweep puts the target near
       12.3. Both point at the kit-cell logic or its simulation at the fast corner.
     - Open. The rows that the cal and im3 benches serve at ff_hot are pending.
   * - Mismatch samples of the cal bench at ss_cold fell back to ngspice's transient operating
       point and ran past 25 minutes, where the nominal corner takes about 5.
     - gmin and source stepping failed. The free plates of the off replica units float at DC.
     - A 1 TOhm shunt on every node (rshunt) in the whole-circuit benches. Sample 2 then ran in
       about 8 minutes, beside six other runs, and found code 2 (4.00 MHz).

2. Run time of the calibration bench
====================================

A cal run at ss_cold must stay under 60 s on one core, so that the 45 cal runs of a sign-off fit
the CI time. It does not yet. The table below gives the three attempts, each measured on the
logic alone (the 95 kit cells of lrc_cal, 0.6 us of transient, one ngspice run at tt), and the
whole bench at the end.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Run
     - Result
   * - 1. KLU in place of the sparse solver
     - logic alone
     - 33 s to 21 s of transient
   * - 2. 1 ns clock edges in place of 0.3 ns
     - logic alone
     - 21 s to 18 s of transient
   * - 3. Looser trtol, abstol and vntol, gear integration, device bypass off
     - logic alone
     - no gain, and gear lost counts
   * - The 2 ns step limit that keeps the flops' counts
     - logic alone, 3 us
     - 70 s to 106 s of transient
   * - Whole cal bench at ss_cold
     - ``signoff sim signoff/limner-rc.toml cal --corner ss_cold --samples 0``, two runs at once
     - about 280 s of CPU a run (9 min 17 s for two), code 2, 3.99 MHz

The cost is in the device evaluations. About 1500 BSIM4 devices are evaluated at every Newton
iteration, at about 15 ms an iteration, and each clock cycle takes about 40 time points. A sign-off
then holds about 46 cal runs, 5 im3 runs and 5 startup runs, which is about 50 minutes on 8 cores.
