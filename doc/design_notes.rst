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
     - The kit's pw2dn parasitic diode, placed for the switches' isolated p-well, was given its
       area in m2, where the library takes um2, which gave the current. With its area in um2 it
       draws no measurable current (0.75 pF at tt in the bank bench). The step count comes from
       the model's own series resistance (section 1.5).
     - The well junction is the kit's diode with its area in um2, in lrc_bank_well. A first
       fix that kept it as a linear capacitance is gone.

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
     - ``.option trtol=1`` in every deck that runs the kit-cell view of the logic. It keeps the
       most margin of those that worked, at about 15 % more time than trtol = 3 (section 2).
       With it and the change below, the startup bench at tt gives 46 cycles, equal power-up and
       settled codes (6) and 0.11 us of bias settling (schematic run).
   * - At ff_hot, with the flops fixed, the search found code 11 and the corner was 4.21 MHz,
       where a sweep of the filter alone puts the target near code 12.3.
     - rep_rst rose on the same clock edge as strobe, so the reset switch discharged vcap while
       the comparator was still deciding. The second trial (code 12) had vcap 23 mV above vth at
       the strobe and was decided low. The plan resets the replica in the first cycle of a trial,
       not in the decide cycle, and the replica bench drives it so.
     - rep_rst stays low through the decide cycle and rises in the next one (rtl/lrc_search.sv).
       The cal bench at ff_hot then finds code 12, 4.05 MHz, 0.54 dB of ripple (schematic run).
   * - Mismatch samples of the cal bench at ss_cold fell back to ngspice's transient operating
       point and ran past 25 minutes, where the nominal corner takes about 5.
     - gmin and source stepping failed. The free plates of the off replica units float at DC.
     - A 1 TOhm shunt on every node (rshunt) in the whole-circuit benches. Sample 2 then ran in
       about 8 minutes, beside six other runs, and found code 2 (4.00 MHz). This was replaced by
       the three fixes below, and the shunt is gone.
   * - With the logic as RTL, the operating points of 13 of the first 20 mismatch samples at
       ss_cold still fell back to the transient, most of them in the AC run's operating point.
     - KLU with the 1 TOhm shunt failed where the default solver converged by gmin stepping
       (sample 1). Without the shunt 10 of 20 still fell back with KLU, and with the default
       solver 4 of 40 did. Cutting pieces out of the deck showed the filter on lrc_bias as the
       hard part, and the filter on ideal bias sources converged.
     - The RTL-view decks use the default solver (``.option sparse``) and a dynamic gmin
       stepping factor of 2 (top_fixture.sp). Neither was enough alone (6 of 40 fell back at a
       factor of 2, 2 of 10 at a factor of 3, and node sets at vcm on the filter only moved the
       failures to other samples). The bias start-up's pull-up was the cause: XS1 grew from
       l = 20 (0.7 uA at ss_cold) to l = 4 (3.6 uA at ss_cold, XS2 five times wider), and every
       operating point of the 40-sample run converged. With the drawn integrator 6 of 40 failed
       again (at gmin factors of 1.2, 1.5, 2 and 3 a different 3 to 10 of 40), and XS1 grew to
       l = 1 (14 uA at ss_cold, XS2 twenty times its first width), with which all 40 converged at
       the factor of 2. The bias currents are unchanged to five digits at the five corners (bias
       alone).
   * - At the AC run's operating point the supply current was 5.4 % above the end of the
       transient at ff_hot (powerup bench), and 1 to 2 % at the other corners.
     - The comparator's SR latch holds through every reset phase of the StrongARM, so at DC it
       has two states and the operating point found it half way (q at 1.0 V at ff_hot), with
       crowbar current in its gates and output driver.
     - While the replica is idle (vi_en low) q is held low, so the comparator has one DC
       solution and cmp is low. The operating point then agrees with the transient within
       1e-4 % (powerup bench at tt and ff_hot).
   * - With vcm arriving 2 us after en at the end of the supply ramp, all three integrators at
       ss_cold stayed latched with their outputs at 0.08 to 0.25 V, the tails at 2 mV and the
       supply current 49 % below the operating point (powerup bench). This is the state that
       the first cut's 0.90 mA operating point pointed to.
     - With vcm and the inputs at ground, the summing nodes pull the pair's tail into triode.
       The CMFB then turns the first-stage loads off as well, and the first-stage outputs settle
       where the starved pair and the weak loads balance, about 0.1 V above their normal level,
       which leaves the output stage short of current.
     - A fixed 1.25 uA sink on each first-stage output (lrc_opamp, xmkp and xmkn) pulls it low
       whenever the pair is starved. The filter then leaves the state by itself at the five
       corners, from vcm late and from outputs and summing nodes started at 50 mV (powerup
       bench, rows powerup_cm and powerup_idd). In normal operation the CMFB adds the sink to
       the loads, which raises the output common mode by about 7 mV (24 mV above vcm at
       ss_cold, 49 mV at ss_hot).
   * - The startup bench without a step limit ran for over 20 minutes in the supply ramp alone
       at ss_cold.
     - The kit flops' internal nodes follow the rising supply, and the steps grew and failed
       there.
     - The 2 ns step limit stays. The ramp then takes 4970 time points and 86 s, and the clock
       starts at the end of the ramp, not 1 us before it.

   * - In the first cut's mismatch run at ss_cold, samples 8, 14, 16 and 20 sat in ngspice's
       transient operating point for over 40 minutes, and sample 13 found code 3 (3.776 MHz).
     - Those operating points fell back to a transient with the kit-cell logic, the comparator's
       SR latch undefined at DC and the weak bias start-up.
     - With the RTL view, the SR latch cleared while the replica is idle and the stronger
       start-up (rows above), every operating point converges without the fallback. In the
       sign-off run samples 8, 13, 14, 16 and 20 found code 2 (3.950 to 3.957 MHz, 0.78 to
       0.90 dB). Sample 13's decision margins (comparator offset, V/I offset, mirror and replica
       bank mismatch) were not taken apart.
   * - Twice in about 700 runs of RTL-view decks (cal at ss_cold and at tt, each beside other
       runs) vi_en never rose and the deck failed. Neither reproduced: the same deck passed 3
       times and 40 times afterwards.
     - Not found. valgrind shows reads of uninitialised values in ngspice's digital code models
       (digital.cm, which holds d_cosim and the bridges) at the first events of a small d_cosim
       deck, which could lose an input edge such as rst_n or cal_en rising.
     - None yet. Every RTL-view deck fails at once when vi_en never rose, so such a run shows as
       a failure and not as a wrong figure.

1.5 Drawn integrator and its extraction
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first extraction moved the corner at code 6 by -4.7 %.
     - The bank's top-plate tracks ran over the unit plates and coupled into the summing nodes.
     - Top-plate tracks run in the gaps between the unit columns, with the outputs at the other
       end of every channel. The extraction then costs 0.8 % at code 6 (cal at tt, 4.005 MHz
       against 4.037 MHz on the schematic).
   * - LVS found the MIM top plates open.
     - Magic does not stack via4 on a MIM contact.
     - The top plates are reached from metal4 beside the capm edge.
   * - LVS could not agree with the pw2dn diode of the isolated p-well.
     - Magic extracts no device for that junction (the kit's tech file defines none).
     - The junction is its own cell, lrc_bank_well, with the drawn well's area and perimeter
       (2328.9 um2 and 326.0 um, 0.75 pF at tt in the bank bench).
   * - A cal run with the kit's pw2dn diodes in the filter took 177 s at tt against 43 s
       without them, with 6439 time points against 2911.
     - The kit's pw2dn model carries a series resistance of about 1 nOhm, whose inner node is
       stiff. A copy of the model without it ran in 29 s. Gear integration, chgtol and abstol
       did not help, and one diode of the summed area cost as much as seven.
     - The wells are left out of lrc_filter, because their 2.3 pF sit on vcm, an AC ground. At
       tt they moved the corner by 0.007 % and the ripple by 0.002 dB. ``make wells`` runs the
       calibration with every well in place at ss_cold and ff_hot (section 4).
   * - With Magic's netlist of the integrator a cal run took about 430 s at ss_cold.
     - One device a finger, one MIM unit a device, shorted dummies, resistor segments and about
       1000 coupling capacitors an integrator, which make its block of the matrix nearly dense.
     - scripts/merge_extracted.py merges parallel fingers and MIM units, drops shorted dummies,
       joins resistor segments (splitting their nodes' capacitance between the ends) and puts
       coupling capacitors under 5 fF to ground at both ends. signoff checks the reduced
       netlist against the schematic. A cal run then costs about as much as on the schematic.
   * - With the extracted integrator the ripple at ss_cold rose from 0.73 to 0.88 dB, and every
       corner sat 0.8 to 1.7 % lower, so the slow boundary reached -4.7 %.
     - The extraction adds capacitance to the op-amps' nodes, so the integrators' excess phase
       grows, and the phase lead was sized for 150 MHz where the op-amps give 100 to 130 MHz in
       place.
     - First R_c of 250 Ohm with the ladder and the replica's trim centred again. This was
       overtaken by the two rows below.
   * - dm_loop with the extracted integrator gave 41.2 deg at ff_cold, 42.3 deg at ff_hot and
       45.3 deg at tt, against 60.5 deg at tt on the schematic.
     - The wiring adds about 0.15 pF to each first-stage output and 0.55 pF to each output
       (Magic's netlist), where the schematic's estimates were 5 fF and 15 fF. The output pole
       moved down towards the crossing.
     - Nulling resistor 2.1 kOhm in place of 1.3 kOhm and Miller capacitor 1.16 pF in place of
       0.81 pF (found on the extraction with the two values changed, then drawn). dm_loop then
       gives 56.7 to 66.7 deg at the five corners and 58.7 deg at the crossed ones, with loop
       crossings of 57 to 98 MHz.
   * - With the larger Miller capacitor the ripple reached 1.05 dB at ss_hot.
     - Less op-amp bandwidth, so more excess phase in each integrator.
     - R_c of 360 Ohm (1/(2 pi GBW C_I) for about 90 MHz), the ladder resistors at 0.936 of the
       prototype (0.963 in the plan), and the replica's trim at 8.90 um. The corners then lie
       within 1.5 % of 4.0 MHz with at most 0.77 dB of ripple (cal, extracted integrator), and
       the boundaries are in section 3.

1.6 Crossed corners
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The common-mode loop had 41.8 deg at ss, 85 C, 1.62 V with the low resistor and capacitor
       skew, and 43.5 deg at -40 C (``make crossed``). The output common mode sat up to 85 mV
       above vcm there.
     - The constant-gm bias gives the most current with low resistance, while the slow
       transistors keep the CMFB's load node slow, so the loop's crossing rose from 14 to
       25 MHz. The offset came from the pair's tail and the CMFB's tails in a ratio that their
       drain voltages upset by 5 to 10 %.
     - The pair's tail is 24 units in place of 25, and the CMFB's degeneration is 60 kOhm in
       place of 20 kOhm. On the schematic the loop then had 54.0 and 55.7 deg at those corners
       and 73 to 77 deg at the locked ones, and the output common mode lay within 33 mV of vcm
       at the locked corners (powerup bench). With the drawn integrator and its compensation
       (section 1.5) it has 66.6 and 68.0 deg there and 79.9 to 83.3 deg at the locked corners.
       The two corners stay in sign-off in signoff/limner-rc-crossed.toml (rows pm_cm_crossed
       and pm_dm_crossed).

1.7 Model, logic and flow
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model bench's transistor filter gave 3.998 MHz at tt and code 6, where the filter
       bench gives 4.002 MHz from the same netlist (extracted integrator, single runs of both
       benches at tt while the model bench was built).
     - The bench's own decks ran without ``ngbehavior=hsa``, which the sign-off decks set, and
       the kit's MIM groups with ``mult`` and ``m`` are read differently without it.
     - The model bench writes the same ngspice initialisation as the co-simulation bench, and
       its transistor filter then gives 4.0024 MHz, as the filter bench does.
   * - A transient of the model with op-amps of 1 GHz or more oscillated near 700 MHz, which
       no AC analysis showed (model runs of the sweep script).
     - Far above the corner each integrator's feedback is R_c alone, so each coupling bank
       drives the other integrator's output with a gain of s C_c R_c, and INT1 and INT3 close
       a loop that reaches unity near 700 MHz.
     - Transients of ideal op-amps set the model's rlead to 0. The transistor op-amps stay
       below 130 MHz, where the model's loop is stable up to 800 MHz of GBW.
   * - The model's two-tone run at code 15 still carried its start-up transient 115 dB below
       the tones after 2 us (model run of the sweep script).
     - The lowest corner settles slowest, and the product sits far below the tones.
     - The model's sweep reads a 4 to 6 us window, and fails where the 1 MHz product lies
       within 10 dB of the run's own floor in the bins that no product reaches.

1.8 Noise at ss_hot
-------------------

The noise stretch row is missed at ss_hot, 125.9 uVrms against 120 in the sign-off run of commit
22adba1 (extracted integrator), and met at the other four corners (85.3 to 109.5 uVrms). A
breakdown of that run's ``.noise`` (integrated input-referred power from 10 kHz to 4 MHz, by
device) gives about 40 % to the three op-amps, almost all of it their input pairs (INT1 17 %,
INT2 14 %, INT3 9 %), and about 58 % to the ladder resistors: the four 1.47 R2 resistors into
INT2 23 %, the R1/1.47 pairs out of INT2 16 %, R_in 8 %, and the two R1 terminations 11 %. The
1 kOhm source takes 1 %. Three changes were run on the schematic at ss_hot (noise and dm_loop,
``--schematic``), where the unchanged design gives 123.5 uVrms and 47.5 deg.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Why it was not adopted
   * - Tail of 30 units in place of 24, loads unchanged
     - Every integrator latched at its operating point with its outputs 0.73 V off vcm.
     - The loads cannot carry the larger tail at ss_hot.
   * - Tail of 30 units and loads of 25 um in place of 20 um
     - 120.7 uVrms, pm_dm 32.9 deg at ss_hot and 22.6 deg at ff_cold (47.5 and 39.4 deg
       unchanged, schematic).
     - 25 % more input-pair current buys 2.3 % of noise and costs 15 to 17 deg of margin, so a
       new compensation and a redrawn core would be needed.
   * - Node 2 unscaled (7.95 kOhm into INT2, 14.02 kOhm out of it)
     - 111.5 uVrms at ss_hot and 86.7 at ss_cold, pm_dm 49.7 deg, IM3 85.6 and 79.7 dB.
     - Node 2 then peaks at 2.06 times the input near 3.5 MHz in place of 1.4, which takes
       3.3 dB of in-band headroom at node 2 for 0.9 dB of noise. The scaling stays, and the row
       stays a missed stretch row with 125.9 uVrms as its best figure on the extracted
       integrator.

2. Run time
===========

The corner and mismatch runs of the calibration and the two-tone benches run the search logic as
RTL through ngspice's d_cosim, with the analog blocks and the logic's boundary at transistor
level (cells/lrc_search_rtl.sp). The kit-cell netlist of the same RTL runs in the startup bench at
every corner, in the idle bench at tt, and in the cosim bench at tt beside the RTL view. Every row
of the filter simulates the extracted integrator, reduced as section 1.5 gives. The table gives
the CPU time of single runs, each from ``signoff sim signoff/limner-rc.toml BENCH --corner C
--samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - CPU time
     - Result
   * - cal, RTL view, ss_cold, extracted integrator, alone on the machine
     - 83 s for the bench's two runs (ss_cold and ss_cold at 10 C), about 42 s a run
     - code 2, 3.954 MHz
   * - cal, RTL view, ss_cold, extracted integrator, alone on a 2.0 GHz Xeon, commit 29610c6
     - 184 s for the bench's two runs, about 92 s a run
     - code 2, 3.954 MHz
   * - cal, RTL view, ss_cold, schematic, before the layout
     - 26 s a run (51 s for two)
     - code 2, 3.995 MHz
   * - cal, kit-cell view, ss_cold, before the RTL view (commit d995faa)
     - 9 min 19 s
     - code 2, 3.995 MHz
   * - startup, kit-cell view, ss_cold, extracted integrator, clock from the end of the ramp
     - 7 min 15 s, beside the crossed-corner runs
     - 46 cycles, codes 2 and 2, 0.15 us
   * - startup, kit-cell view, tt, before (commit d995faa)
     - 16 min
     - 46 cycles
   * - idle, kit-cell view, tt, 12 clocked cycles with the logic idle
     - 46 s (schematic)
     - 2.02 mA
   * - cosim, both views, tt
     - 3 min 36 s (schematic)
     - codes 6 and 6, windows 49.928 and 49.923 ns

The target of 90 s for a cal run at ss_cold on one core is met on the machine of the earlier
runs and missed by about 2 s on the 2.0 GHz Xeon. The attempts that preceded the RTL view (KLU,
1 ns clock edges, looser tolerances, trtol) and their figures are in this file's history; the
kit-cell logic alone took about 230 s of each cal run.

``.ci/run`` on a clean clone of commit 3d9c593, with an empty HOME on the 8 cores of the machine
of the earlier runs, ended with exit 0 after 18 min 44 s of wall time and 119.8 CPU minutes
(7127 s user, 64 s system), with SIGNOFF PASS for limner-rc, limner-rc-crossed and
lrc_integrator, and the noise stretch row alone on the pending list. The model bench at five
corners, its planted fault, the reset test and the flow added about 6 CPU minutes and 2.2 minutes of wall time to the run of commit 69fe1d6 (16 min 35 s, 113.7 CPU
minutes). ``make datasheet`` then took 46 s of wall time and 3.4 CPU minutes on the same clone,
most of it ``make model``. The ss_cold deck of the cal bench from the clean-clone run of commit
fe8be5f (the same circuit), run again alone with ngspice on one core, took 46.0 s of CPU time and
gave the same code 2 and 3.9541 MHz. Three clean clones of the same design (commits 22adba1,
fe8be5f and 3d9c593) gave figures that differ by up to 0.07 % (pm_dm 60.417, 60.459 and
60.406 deg at tt, f3db 4.00240, 4.00246 and 4.0024 MHz at tt).

The same ``.ci/run`` on a clean clone of commit baf111c (documents changed only), alone on a
machine with a 2.0 GHz Xeon and 8 cores, ended with exit 0 and the same three verdicts after
36 min 40 s of wall time and 229.7 CPU minutes (13636 s user, 143 s system). CI's limits are
30 minutes on 8 cores and 180 CPU minutes, so on that machine the run misses both, and the
earlier figure of 119.8 CPU minutes left less than the two-to-one margin that machines of
different speed need. signoff gave 1812 s for the spec stage of limner-rc in that run.

3. Calibration over temperature
===============================

The slow process crosses the code 1/2 boundary between its two corners, and the fast process
crosses 14/13 and 13/12. At a boundary the quantisation alone is half an LSB (3.2 % at code 1),
so the other errors must sit evenly about it. The sweeps ran the cal bench (schematic, RTL view)
on the ss_hot and ff_hot corners' process and supply with ``--at temp=...``.

With the replica's fixed part half a unit below the scaled filter bank, the slow process sat
about 1.07 % low on both sides of its boundary, which lay between 49.5 C (code 2, 3.838 MHz,
-4.05 %) and 51 C (code 1, 4.076 MHz, +1.9 %). The fast boundaries lay at -3 to 1 C (+2.43 %
worst) and 63 to 66 C.

A change of the Vth/Vref ratio moves every boundary by the same share and balances the slow and
fast worst cases at about 3.2 %. A change of the replica's fixed part moves a boundary by its
share of the replica's capacitance at that code, 0.9 % at code 2 and 0.55 % at code 13, and
balances them at about 3.0 %. The trim unit XCT of the replica bank therefore grew from 6.52 um
to 7.74 um, 0.15 unit, so the fixed part is now 0.35 unit below the scaled filter bank (14.66
units at tt with the vcap load, replica bench). A first try at 7.84 um overshot to -2.99 % and
+3.18 %.

The table gives the corner on both sides of each boundary after the change, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Process and boundary
     - Temperature
     - Lower code side
     - Higher code side
   * - slow, code 1/2
     - 31 to 32 C
     - code 1 at 32 C, 4.117 MHz (+2.92 %)
     - code 2 at 31 C, 3.875 MHz (-3.11 %)
   * - fast, code 13/14
     - -17.5 to -15 C
     - code 13 at -15 C, 4.111 MHz (+2.78 %)
     - code 14 at -17.5 C, 3.972 MHz (-0.70 %)
   * - fast, code 12/13
     - 55 to 57.5 C
     - code 12 at 57.5 C, 4.117 MHz (+2.92 %)
     - code 13 at 55 C, 3.974 MHz (-0.64 %)

Near a boundary the decision is uncertain over about 1.5 C (about 0.07 % of RC): with the first
try, 27 C found code 1 and 28.5 C code 2.

The extracted integrator, the Miller compensation and the larger phase lead (section 1.5) moved
every corner down, and the placement was centred again on them: the ladder resistors, which move
every corner without moving a boundary, and the trim to 8.90 um, 0.32 unit above the half-unit
rounding point, which moves the slow boundary more than the fast ones. The next table gives the
corners on both sides of each boundary with the extracted integrator (``signoff sim
signoff/limner-rc.toml cal --corner ss_hot|ff_hot --samples 0 --at temp=...``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Process and boundary
     - Temperature
     - Lower code side
     - Higher code side
   * - slow, code 1/2
     - 4 to 13 C
     - code 1 at 7 C, 4.125 MHz (+3.1 %)
     - code 2 at 10 C, 3.874 MHz (-3.1 %)
   * - fast, code 13/14
     - -35 to -30 C
     - code 13 at -30 C, 4.103 MHz (+2.6 %)
     - code 14 at -35 C, 3.974 MHz (-0.6 %)
   * - fast, code 12/13
     - 45 to 50 C
     - code 12 at 50 C, 4.110 MHz (+2.7 %)
     - code 13 at 45 C, 3.964 MHz (-0.9 %)

Between 4 C and 13 C the slow process found code 2 at 4 C and 10 C and code 1 at 7 C and 13 C,
so near this boundary the decision is uncertain over some 9 C (about 0.4 % of RC), more than the
1.5 C seen on the schematic. Row f3db_ss_mid runs the slow process at 10 C, the lowest corner
found there. ``make boundary`` runs 8 mismatch samples there (the first 8 seeds of mc_yield); its
runs are recorded in section 4.

4. Recorded runs outside sign-off
=================================

These runs are make targets that CI does not run. Every figure below comes from the filter with
the extracted integrator, the other blocks on their schematics, and the logic as RTL.

``make crossed`` ran each block's shortest bench and the whole calibration at eight crossed
corners (benches/crossed.toml). The table gives the figures that rows judge at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 22 13 10 10 10 10 10 15

   * - Corner
     - cal code, MHz
     - ripple dB
     - pm_dm deg
     - pm_cm deg
     - pm_vi deg
     - bank ns
     - powerup mV
   * - ss, -40 C, 1.98 V, high skew
     - 2, 3.952
     - 0.64
     - 52.8
     - 86.7
     - 58.1
     - 0.035
     - 18.1
   * - ff, 85 C, 1.62 V, low skew
     - 12, 4.030
     - 0.58
     - 59.4
     - 72.0
     - 66.2
     - 0.056
     - 35.1
   * - ss, -40 C, 1.62 V, low skew
     - 14, 4.036
     - 0.60
     - 58.9
     - 68.0
     - 62.3
     - 0.122
     - 25.5
   * - ss, 85 C, 1.62 V, low skew
     - 12, 4.082
     - 0.59
     - 58.7
     - 66.6
     - 65.2
     - 0.071
     - 83.3
   * - ff, -40 C, 1.98 V, high skew
     - 2, 3.894
     - 0.67
     - 57.4
     - 86.8
     - 60.0
     - 0.019
     - 31.5
   * - ff, 85 C, 1.62 V, high skew
     - 1, 3.897
     - 0.83
     - 67.0
     - 82.5
     - 66.6
     - 0.070
     - 0.8
   * - sf, -40 C, 1.62 V
     - 7, 3.943
     - 0.61
     - 63.2
     - 81.2
     - 62.1
     - 0.064
     - 14.9
   * - fs, -40 C, 1.62 V
     - 7, 3.926
     - 0.56
     - 61.4
     - 74.5
     - 63.5
     - 0.167
     - 15.8

Every operating point converged without the transient fallback, the comparator decided within
1.03 ns, and the V/I loop settled within 0.15 us with -0.15 to -0.21 % of error at every one of
them. The common-mode loop's figures at ss with the low skew are those that failed before the
change in section 1.6.

``make wells`` ran the cal bench with every isolated p-well junction in place. At ss_cold it found
code 2, 3.953 MHz and 0.761 dB of ripple, and at ff_hot code 12, 4.027 MHz and 0.595 dB, against
3.954 MHz, 0.770 dB and 4.027 MHz, 0.595 dB without them in the sign-off run.

``make boundary`` ran 8 mismatch samples of the slow process at 10 C. Four found code 2 (3.873 to
3.881 MHz) and four code 1 (4.115 to 4.128 MHz), with ripple from 0.64 to 0.89 dB, and all 8
passed.

5. Model, logic and flow
========================

``make model`` on the clean clone of commit 3d9c593, after its ``.ci/run``, ran the model bench at the
five corners, then at the slow and fast
process corners from -40 to 85 C, then the model's sweeps with the op-amp and spreads of the tt
run. The model bench compares the model (``model/lrc_filter.va``) with the transistor filter
(schematic, extracted integrator) at the code of the replica's equation, and that code equals the
calibration's code at all five corners. The table gives both corners at the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Target code
     - Transistor corner (MHz)
     - Model corner (MHz)
     - Error (%)
   * - tt
     - 6
     - 5.88
     - 4.002
     - 4.030
     - 0.69
   * - ss_cold
     - 2
     - 1.82
     - 3.954
     - 3.989
     - 0.87
   * - ss_hot
     - 1
     - 0.78
     - 3.955
     - 3.989
     - 0.85
   * - ff_cold
     - 14
     - 13.65
     - 3.982
     - 3.999
     - 0.45
   * - ff_hot
     - 12
     - 11.89
     - 4.027
     - 4.039
     - 0.31

The model runs about 0.7 % high, because it leaves out the switches' resistance and the wiring
capacitance of the extracted integrator. Over temperature the slow process moves from code 2 to
code 1 between -10 and 5 C by the replica's equation, and the fast process from 14 to 13 between
-40 and -25 C and from 13 to 12 between 35 and 50 C. The worst corner error over temperature at
the model's code is +4.05 % on the model and +3.21 % on the transistor filter, both for the slow
process at 5 C on code 1. The model and the transistor filter differ by 0.31 to 0.93 % at all 18
points. The replica's equation leaves out the reset pedestal and the edge skew of the charge
window, so it puts the slow boundary below 5 C, while the calibration runs of section 3 found it
between 4 and 13 C.

The model's response at every code (tt parameters) runs from 5.622 MHz at code 0 to 2.824 MHz at
code 15, with 0.50 to 0.56 dB of ripple to 3.2 MHz up to code 8. Its two-tone sweep at code 6
gives 114.6, 102.6, 90.5, 83.4, 78.4, 71.2 and 66.0 dB of input-referred IM3 at 25, 50, 100, 150,
200, 300 and 400 mV peak. At 150 mV the transistor filter gives 88.1 dB at tt, so the model's tanh
input stage is about 5 dB harsher than the transistor pair there.

``make logic`` on the same clean clone (64 s of wall time, 1.4 CPU minutes) ran the logic's
self-checking bench (0 failures), its Icarus reset test (0 unknown
outputs over every output bit at each check, during and after reset, over three calibrations, a
reset in mid-search and all 16 held input combinations) and the OpenROAD flow. The flow placed and
routed lrc_cal on sky130hd with its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners and 140 cells. Timed one corner at a time with a 5 % derate and the flow's own extraction,
it has no routing, antenna, slew, capacitance or fanout violation, 28.17 ns of worst setup slack
at the slow corner and 0.111 ns of worst hold slack at the fast corner. The flow's one nominal
extraction serves both corners. The flow's own KLayout DRC found no violation in one run outside
the bench.

Four planted faults are each applied to a copy of the project by signoff and must fail their row.
Three are in signoff/limner-rc.toml. The layout fault is in signoff/lrc_integrator.toml, because
LVS runs only in that configuration of kind analog. The table gives what each fault made in the
sign-off run of commit 3d9c593.

.. list-table::
   :header-rows: 1
   :widths: 22 42 16 20

   * - Fault
     - Slip
     - Row or check
     - Faulted figure
   * - replica_reset_narrow
     - the replica's reset switch drawn at 8 um, a quarter of its width
     - reset_tau
     - 1.050 ns at ss_hot, 4 of 5 corners over 0.5 ns
   * - int3_input_long
     - INT3's input resistors from INT2 drawn at the 1.47 R2 length (49.53 um for 40.20 um)
     - model_f3db
     - 6.66 to 7.22 %, every corner over 3 %
   * - search_drops_last_decision
     - the search loads its found code from the result register in place of its next value, so the
       last decision is dropped
     - logic_bench
     - 26 failures
   * - open_bit0_contact
     - the via3 cuts on the bank's bit-0 top plates left out
     - LVS of lrc_integrator
     - 58 layout nets against 56

