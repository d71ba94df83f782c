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
       request, and at ff_hot the calibration transient never raised cal_done (cal and im3
       benches). At ff_hot the wait counter held its count for up to eight cycles, with D and Q
       of a counter flop apart, and vi_en never rose.
     - ngspice accepted a 0.27 ns step across the clock edge in which a flop's output flipped
       before its clock had risen and then flipped back, so the flop lost the edge. The default
       trtol of 7 lets the truncation error estimate pass such a step. The logic alone (the kit
       cells of lrc_cal, clkbuf_4, ff_hot, 2.75 us) shows it: with a 2 ns step limit vi_en never
       rises; trtol = 1, 2 or 3, reltol = 1e-4, chgtol = 1e-16, or a clock source with a corner
       every 0.1 ns through each edge all give the RTL's timing (vi_en at 1.376 us, cal_done at
       2.376 us); gear integration and chgtol = 1e-15 do not.
     - ``.option trtol=1`` in top_fixture.sp, which every whole-circuit bench includes. It keeps
       the most margin of those that worked, at about 15 % more time than trtol = 3 (section 2).
       With it and the change below, the startup bench at tt gives 46 cycles, equal power-up and
       settled codes (6) and 0.11 us of bias settling (schematic run).
   * - At ff_hot, with the flops fixed, the search found code 11 and the corner was 4.21 MHz,
       where a sweep of the filter alone puts the target near code 12.3.
     - rep_rst rose on the same clock edge as strobe, so the reset switch discharged vcap while
       the comparator was still deciding. The second trial (code 12) had vcap 23 mV above vth at
       the strobe and was decided low. The plan resets the replica in the first cycle of a trial,
       not in the decide cycle, and the replica bench drives it so.
     - rep_rst stays low through the decide cycle and rises in the next one (rtl/lrc_cal.sv).
       The cal bench at ff_hot then finds code 12, 4.05 MHz, 0.54 dB of ripple (schematic run).
   * - Mismatch samples of the cal bench at ss_cold fell back to ngspice's transient operating
       point and ran past 25 minutes, where the nominal corner takes about 5.
     - gmin and source stepping failed. The free plates of the off replica units float at DC.
     - A 1 TOhm shunt on every node (rshunt) in the whole-circuit benches. Sample 2 then ran in
       about 8 minutes, beside six other runs, and found code 2 (4.00 MHz).

2. Run time of the calibration bench
====================================

A cal run at ss_cold must stay under 60 s on one core, so that the 45 cal runs of a sign-off fit
the CI time. It does not. The first three attempts were measured on the logic alone (the kit
cells of lrc_cal, 0.6 us of transient, one ngspice run at tt); the later rows name their runs.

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
   * - Whole cal bench at ss_cold, before trtol = 1
     - ``signoff sim signoff/limner-rc.toml cal --corner ss_cold --samples 0``, two runs at once
     - about 280 s of CPU a run (9 min 17 s for two), code 2, 3.99 MHz
   * - trtol = 1, which keeps the flops' edges (section 1.4)
     - logic alone at ff_hot, 2.75 us, ten runs at once
     - 261 s of CPU. trtol = 3 (225 s) and chgtol = 1e-16 (239 s) also keep the RTL's timing;
       chgtol = 1e-15 (196 s) loses counts. In runs without the kit's start-up lines a step
       limit of 5 ns or 10 ns in place of 2 ns changed the time by under 8 %: the time points
       sit on the clock edges.
   * - Whole cal bench at ss_cold, with trtol = 1
     - ``signoff sim signoff/limner-rc.toml cal --corner ss_cold --samples 0``, eight runs at once
     - 9 min 19 s of CPU, of which about 50 s is the transient operating point that ngspice
       falls back to when gmin and source stepping fail; code 2, 3.995 MHz

The cost is in the kit-cell logic. The logic alone at ff_hot takes about 230 s of the run; its
1100 BSIM4 devices switch at every clock edge, and each edge takes about 15 time points. The
operating point at ss_cold fails gmin and source stepping (also with itl1 = 1000, gminsteps = 100
or a node set on the comparator's latch) and converges in the transient fallback; a node shunt of
10 GOhm in place of 1 TOhm converged it once and 1 GOhm did not. In the clean-clone run of
commit c5431cf, mismatch samples 8, 14, 16 and 20 sat in the transient operating point for over
40 minutes each with 1 TOhm; the same operating point of sample 14 took 75 s with 10 GOhm. With
10 GOhm, though, the AC operating point of the nominal ss_cold run settled at 0.90 mA against
1.39 mA at the end of the transient (clean-clone run of commit 705fb6b), so a leak of 0.1 nA a
volt is enough to move the start-up of the bias at -40 C. The shunt is back at 1 TOhm, the cal
bench stops a run at 30 minutes, and row mc_yield is pending. The start-up's weak node at ss_cold
is an open design item.
The target is not met. The way left open is a smaller lrc_cal: fewer flops and gates switching
at each edge.
