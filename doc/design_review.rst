.. ----------------------------------------------------------------------------
.. design_review.rst : review findings of the limner-rc plan
.. ----------------------------------------------------------------------------

==========================
limner-rc design review
==========================

1. Findings on the plan
=======================

The plan was reviewed against the specification and the locked limits before any circuit was
drawn, by working concrete cases through it. The table below keeps each fault that was shown,
its severity, the fix now in the design, and the bench and row that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bank range did not reach the ss_hot target once the phase lead and the kit's full RC
       spread were counted, so the code saturated at 0 and the corner fell to about 3.8 MHz.
     - breaks f3db at ss_hot
     - Resistors scaled by 0.963. Fixed part of 15 units (3.56 pF) and a 0.238 pF unit per side,
       placed from the kit's parameters so that ss_hot lands near code 1 and ff_cold near code 14.
     - cal at ss_hot and ff_cold (rows f3db, code_near_0, code_near_15). The model bench prints
       the unrounded target code at every corner (own row model_target_code, 0.5 to 14.5), 0.78
       at ss_hot and 13.64 at ff_cold in the sign-off run of commit 3d9c593.
   * - R2
     - A calibration requested while en is low or the bias is still starting runs without replica
       current and loads a code of 0000 or 1111 with cal_done high.
     - breaks f3db after a legal power-up
     - lrc_cal synchronises en and holds every request until en has been high for 32 cycles. The
       V/I loop is enabled 8 cycles before the hold ends.
     - startup bench from a 10 us supply ramp (own rows powerup_cycles and powerup_code; 46
       cycles in the schematic runs at the five corners). logic_tb raises a request before en
       (row logic_bench).
   * - R3
     - Off bank units hanging on an op-amp node load INT3 with 6.4 pF at code 0, or raise the
       ripple at ss_hot.
     - breaks pm_dm or ripple
     - A complement transmission gate ties each off unit's free plate to the op-amp output.
     - dm_loop and cm_loop at codes 0 and 15, cal at ss_hot (ripple).
   * - R4
     - A bank switch with its body at vss and its channel at vcm barely conducts at ss_cold.
     - breaks f3db and mc_yield at ss_cold
     - Switches are nfet_01v8 in an isolated p-well with the body at vcm, 20 um per unit.
     - bank bench at every corner (own row bank_tau), cal at ss_cold.
   * - R5
     - The real part of the op-amp bandwidth error is not seen by the replica and moves the corner
       by about -1.2 % at ss_hot and +1.0 % at ff_cold.
     - degrades margin
     - Booked per corner. The resistors are centred at tt.
     - cal at ss_hot and ff_cold. The model bench runs the model with and without the op-amp
       terms at every corner (figure opamp_shift_pct). With the 360 Ohm phase lead the op-amps
       move the corner by +0.43 % at tt, +0.25 % at ss_hot and +0.53 % at ff_cold, so the spread
       against tt is -0.18 % and +0.11 %, well inside the booked -1.2 % and +1.0 % (sign-off run of
       commit 3d9c593).
   * - R6
     - The mirror current through the reset switch lengthens the charge window by R_on x C_rep,
       which moves over corners.
     - breaks f3db at ff_cold
     - Reset switch with R_on x C_rep of 0.5 ns or less.
     - replica bench (own row reset_tau), cal at ff_cold.
   * - R7
     - The AC run's own operating point can find en or vdd at zero, or a bias at zero current, or
       latches left to the DC solver.
     - breaks every cal row
     - Ramped sources carry their final level as DC value, the bias start-up holds in a DC
       solution, the AC point holds the logic in reset, and the deck fails when the supply
       current there differs from the end of the transient by more than 5 %.
     - cal bench at every corner (its operating-point check).
   * - R8
     - Node 2 scaled by 1/2 and the 1 kOhm source raise resistor noise past the noise budget.
     - misses the noise stretch row
     - Node 2 scaled by 1/1.47.
     - noise bench.
   * - R9
     - Cal runs that carry the supply ramp with the clock running break the CI time.
     - CI time
     - The cal bench starts from a settled operating point and stops after cal_done. The
       power-up sequence runs in the startup bench alone.
     - CPU time of the cal run at ss_cold, and CI's wall and CPU time, recorded in
       ``doc/design_notes.rst``.

2. Findings of the second review
================================

A second reading of the plan and the specification gave four more cases. Each was checked on the
design as it stands, and the table below gives its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The bias takes longer than the 32-cycle hold at some corner, the search runs with a
       starved V/I loop and loads a low code, and no row sees it because the cal bench starts
       settled.
     - breaks f3db after power-up
     - The startup bench calibrates twice, once from the supply ramp and once more after a new
       request, and compares the two codes. The bias is held to its 1 us budget.
     - own rows powerup_code (codes equal) and bias_settle (1 us) on the startup bench. The
       schematic runs of the startup bench at the five corners give equal codes (6, 2, 1, 14, 12)
       and 0.08 to 0.15 us of bias settling.
   * - S2
     - en low in standby never repeats the search, and en falling in a search loads a wrong code
       with cal_done high.
     - breaks f3db after standby
     - en low aborts any search and clears cal_done. en returning with cal_en high requests a new
       search.
     - logic_tb drops en in a search and after cal_done, each returning with cal_en high (row
       logic_bench).
   * - S3
     - A slow part between the simulated temperatures sits on a code boundary, where half an LSB
       of quantisation is 3.1 % and the corner budget exceeds 5 %.
     - breaks f3db between corners
     - Half an LSB is booked at every code. The run at the boundary temperature shows the
       figure.
     - own row f3db_ss_mid, the cal bench on the slow process at the boundary temperature.
   * - S4
     - code_delta and f3db_err_pct are signed, so a one-sided limit passes a code one too low or a
       model 8 % low.
     - hides a failing cosim or model
     - Both figures are magnitudes: code_delta is the absolute difference of the codes and
       f3db_err_pct the absolute relative error.
     - cosim bench (row cosim_code) and model bench (row model_f3db). Their measurement tests use
       unequal values in both orders (tests/test_cosim_bench.py, tests/test_model_bench.py), and
       the planted fault int3_input_long moves the model's error to 6.7 to 7.2 %.

3. Findings on the first cut
============================

The first cut, every block at transistor level with the logic as kit cells, was reviewed by
reading it and with short runs. The table below keeps each fault that was shown and the row or
run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A request that arrives while the hold count is 23 to 30 raised vi_en at once, and the
       search started with the V/I loop on for only 1 to 7 cycles. The MSB trial then got up to
       30 % too much charge, and the code came out near 8 with cal_done high.
     - breaks f3db after a legal request
     - A request that finds the count past the settle point with vi_en low rewinds it, so every
       search starts with the loop on for at least 8 cycles. A late request now ends 48 to 55
       cycles after en.
     - logic_tb with a request at every count from 20 to 31 (row logic_bench; 11 failures on the
       old RTL, 0 now). The replica bench's late-enable case prints the first window's charge
       error with vi_en 100 ns before it (-59 % at tt, +28 % at ff_cold, replica bench on the
       schematic before the bias start-up was strengthened).
   * - C2
     - The loop, noise and offset benches drove the op-amps from ideal 10 uA sources (146 % of
       lrc_bias at ss_cold), read the margin at the last crossing only, and retyped the ladder
       and the integrator.
     - pm_dm, pm_cm and noise could pass while the circuit had less
     - Every row bench takes its bias from lrc_bias with en high. dm_loop and cm_loop cut a Tian
       probe into the product netlist of lrc_integrator as signoff hands it over, schematic or
       extracted. The margin is the least over every 0 dB crossing, and a return above 0 dB is
       counted.
     - dm_loop, cm_loop, vi_loop, noise and offset at every corner (rows pm_dm, pm_cm, pm_vi,
       noise, offset).
   * - C3
     - With a 10 GOhm shunt the AC operating point at ss_cold drew 0.90 mA against 1.39 mA. No
       bench raised vcm late.
     - a filter that never starts in the field
     - With vcm after en all three integrators stayed latched with their outputs near ground.
       A 1.25 uA sink on each first-stage output lets the op-amp leave that state. The
       comparator's SR latch, which sat half way at DC, is cleared while the replica is idle.
       The bias start-up's pull-up is stronger, so every operating point converges by gmin
       stepping.
     - powerup bench at every corner, from vcm 2 us after en and from outputs and summing nodes
       at 50 mV (own rows powerup_cm and powerup_idd). Every whole-circuit run fails if an
       operating point fell back to a transient (scripts/runlog.py).
   * - C4
     - The slow process crosses the code 1/2 boundary between its corners, where the corner
       reached about -4.9 % with 2 sigma of mismatch.
     - f3db margin under 1 % on slow parts
     - The boundary was found by a sweep (49.5 to 51 C) and centred by 0.15 unit more in the
       replica's fixed part, which puts it at 31 to 32 C with -3.11 % and +2.92 %.
     - own row f3db_ss_mid at 31 C; ``make boundary``, 8 mismatch samples there, recorded in
       ``doc/design_notes.rst``.
   * - C5
     - The bank's p-well junction was a linear capacitor, with a note that the kit's diode
       leaked, which came from an area given in m2.
     - the well junction is not the kit's device
     - The kit's pw2dn diode with the drawn well's area in um2 (lrc_bank_well), and the note
       corrected. Its model's 1 nOhm series resistance makes every transient about six times
       slower, so the rows' filter leaves the wells out; on vcm they moved the corner by
       0.007 % at tt.
     - bank bench at every corner (well_pf, 0.75 pF at tt); ``make wells``, the cal bench at
       ss_cold and ff_hot with every well in place, recorded in ``doc/design_notes.rst``
       section 4.
   * - C6
     - The datasheet left out that the code is held and that the temperature record takes the
       model's codes, and counted cycles from the request flop.
     - misleads a user
     - Datasheet sections 3 and 6 corrected.
     - documents only, no bench

4. Findings on the revised plan
===============================

Moving the corner and mismatch runs onto the RTL view changed the architecture, and the revised
plan was reviewed once more. The table below keeps its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - d_cosim holds its outputs at zero in every operating point, so an override mux in the RTL
       would leave every AC run at code 0, and after a reset the tone run could stay there too.
     - breaks every cal row and im3
     - The override mux is four kit mux2 cells in lrc_top, in both views, and the RTL view
       exports only the found code.
     - cal and im3 read code3..0 at the operating point of the AC and tone runs and fail unless
       they equal the held code.
   * - D2
     - Near the slow boundary the margin was 0.2 %, and whole codes hide a window difference of
       up to 1.6 ns between the views.
     - f3db on slow parts between the corners
     - The boundary is centred (C4). rep_rst and strobe leave through equal bridges and equal
       kit buffers.
     - cosim bench at tt (rows cosim_code and own row cosim_window, 0.015 ns against 0.05 in
       the clean-clone sign-off run of commit 69fe1d6, extracted integrator).
   * - D4
     - vlnggen exits 0 whatever Verilator or the link did, so a stale or missing library would
       run every whole-circuit bench with the logic's outputs at zero.
     - a broken logic model judged as a circuit failure
     - ``make`` removes the old library, fails on any Verilator error or a missing library, and
       checks its entry point. Every RTL-view deck fails if vi_en never rose.
     - ``make logic-views``; cal and im3 at every corner.
   * - D5
     - A cal run with the kit-cell logic cost 7.5 to 9 CPU minutes, and CI needed about 684 CPU
       minutes.
     - CI's hard limit on a 2-core machine
     - The RTL view runs the corner and mismatch runs, the startup bench starts its clock at the
       end of the ramp, and the idle bench runs 12 cycles with the logic idle.
     - the CPU figures in ``doc/design_notes.rst`` section 2 and CI's recorded time.

5. Crossed corners
==================

The locked corners pair the slow process with the low supply and the high resistor and
capacitor skew. Each block's shortest bench and the whole calibration also ran at corners that
cross them within the specification's ranges: slow and cold at the high supply, fast and hot at
the low supply, each process against the other skew, and sf and fs cold at the low supply
(``make crossed``, benches/crossed.toml). The common-mode loop missed 45 deg at ss with the low
skew (41.8 and 43.5 deg). The pair's tail and the CMFB's degeneration were changed, and the loop
now has 66.6 and 68.0 deg there with the drawn integrator. Those two corners stay in sign-off as
the configuration signoff/limner-rc-crossed.toml, with rows pm_cm_crossed and pm_dm_crossed. Every
other bench held its row at the crossed corners. The runs are recorded in ``doc/design_notes.rst``
sections 1.6 and 4.
