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
its severity, the fix now in the design, and the bench and row that cover it. A later step is
named where the covering run does not exist yet.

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
     - cal at ss_hot and ff_cold (rows f3db, code_near_0, code_near_15). The model bench's
       unrounded code is a later step.
   * - R2
     - A calibration requested while en is low or the bias is still starting runs without replica
       current and loads a code of 0000 or 1111 with cal_done high.
     - breaks f3db after a legal power-up
     - lrc_cal synchronises en and holds every request until en has been high for 32 cycles. The
       V/I loop is enabled 8 cycles before the hold ends.
     - startup bench from a 10 us supply ramp (own rows powerup_cycles and powerup_code; 46
       cycles in the schematic runs at the five corners). The logic bench is a later step.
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
     - cal at ss_hot and ff_cold. The model bench with and without the op-amp terms is a later
       step.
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
     - CPU time of the cal run at ss_cold, recorded in ``doc/design_notes.rst``.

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
     - The logic bench with both sequences is a later step.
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
     - The cosim and model benches are a later step. Their measurement tests will use unequal
       values in both orders.
