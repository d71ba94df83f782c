.. doc/datasheet.rst is written by scripts/datasheet.py (make datasheet) from
.. doc/datasheet.in.rst and the runs that section 5 names. Edit the template.

===================
limner-rc datasheet
===================

1. Description
==============

limner-rc is a self-calibrating channel-select filter for the I or Q baseband of a
direct-conversion mobile-TV receiver on SKY130. It is a third-order elliptic active-RC low-pass
filter with a 4.0 MHz -3 dB corner, 0.5 dB design ripple and its stop-band edge at twice the
passband edge. A master-slave calibration sets the corner at every power-up. A replica RC is
charged for one period of the 20 MHz clock, a StrongARM comparator judges it against a ratiometric
threshold, and a 4-bit successive-approximation search picks the code of the MIM capacitor banks.
The same code then switches the banks of all three integrators and both coupling capacitors.

2. Block diagram
================

The signal path is drawn on top and the calibration loop underneath.

.. code-block:: text

                 +------------------------- lrc_filter -------------------------+
     inp/inn --->| R_in -> [INT1] --R--> [INT2] --R--> [INT3] ------------------|---> outp/outn
                 |            ^  \_______ C_c banks _______/   |                 |
                 |            +------- R ladder -------------+                   |
                 +-------^-------------------^---------------------------^-------+
                         | code3..0          | ib1 ib2 ib3               | vcm
       +-----------------+-------------------+---------------------------+-------+
       | lrc_bias: constant-gm bias with start-up and enable (en)                |
       | lrc_replica: V/I loop (Vref / R_rep) -> cascoded mirror -> replica bank |
       |   vcap, vth -> lrc_comparator (StrongARM and SR latch) -> cmp           |
       | lrc_cal: synchroniser, request hold, SAR search, override mux           |
       +----- clk  rst_n  en  cal_en  code_ovr  code_in3..0  cal_done  code3..0 -+

3. Pins
=======

The top cell ``lrc_top`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - Pin
     - Dir
     - Description
   * - vdd, vss
     -
     - supply and ground
   * - inp, inn
     - in
     - differential input, common mode at vcm
   * - outp, outn
     - out
     - differential output, 0 dB passband gain
   * - vcm
     - in
     - common-mode reference, VDD/2 nominal
   * - en
     - in
     - bias and op-amps on, also seen by the calibration logic
   * - clk
     - in
     - 20 MHz clock
   * - rst_n
     - in
     - logic reset, active low
   * - cal_en
     - in
     - requests a calibration on its rising edge, or at reset release while high, and must request
       one again after a temperature change (section 6)
   * - code_ovr
     - in
     - the banks take code_in instead of the calibrated code
   * - code_in3..0
     - in
     - override code
   * - cal_done
     - out
     - high once the calibrated code is in the banks
   * - code3..0
     - out
     - code in the banks

4. Operating conditions
=======================

The figures of section 5 hold under the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 20 MHz, 1 ns edges through 200 Ohm
   * - Source
     - 1 kOhm each side, common mode VDD/2
   * - Load
     - 10 kOhm and 1 pF each side to vcm
   * - Corners
     - tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and
       ff_hot (1.98 V, 85 C); the slow corners carry the high resistor and capacitor skew, the fast
       ones the low skew

5. Electrical characteristics
=============================

Every figure in this section comes from the clean-clone .ci/run of commit 3d9c593. The last column names the bench and whether
the figure comes from the schematic, the extracted layout or the model. "Schematic, extracted
integrator" means that the drawn integrator's extracted netlist (capacitance only) stands in all
three integrators, and every other block is its schematic. The search logic runs as RTL through
d_cosim unless the kit-cell logic is named. Least and greatest are taken over the corners, and a
single value is given where a row holds at one corner only. The run's verdicts were
limner-rc SIGNOFF PASS, limner-rc-crossed SIGNOFF PASS, lrc_integrator SIGNOFF PASS. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed
is on the project's pending list.

The rows of the specification are listed first.

.. list-table::
   :header-rows: 1
   :widths: 32 11 9 9 9 6 7 17

   * - Row
     - Limit
     - Least
     - tt
     - Greatest
     - Unit
     - Status
     - Bench and source
   * - Calibrated -3 dB corner, extracted integrator in place (f3db)
     - >= 3.8, <= 4.2
     - 3.954 (ss_cold)
     - 4.002
     - 4.027 (ff_hot)
     - MHz
     - met
     - cal, schematic, extracted integrator
   * - Calibrated -3 dB corner at typical alone (f3db_typ)
     - >= 3.8, <= 4.2
     - 4.002
     - 4.002
     - 4.002
     - MHz
     - met
     - cal, schematic, extracted integrator
   * - Passband ripple, DC to 3.2 MHz, after calibration (ripple)
     - <= 1
     - 0.5495 (tt)
     - 0.5495
     - 0.7694 (ss_cold)
     - dB
     - met
     - cal, schematic, extracted integrator
   * - Attenuation at 8 MHz after calibration (atten_8mhz)
     - >= 28
     - 39.94 (ff_hot)
     - 45.26
     - 57.49 (ss_hot)
     - dB
     - met
     - cal, schematic, extracted integrator
   * - Calibration done, clock cycles from enable (cal_cycles)
     - <= 64
     - 46
     - 46
     - 46
     - cycles
     - met
     - cal, schematic, extracted integrator
   * - Input-referred IM3 at 1 MHz below each 150 mV tone at 8 and 15 MHz (im3)
     - >= 55
     - 77.34 (ss_cold)
     - 88.09
     - 97.95 (ff_hot)
     - dB
     - met
     - im3, schematic, extracted integrator
   * - Supply current, calibration idle (idd_idle)
     - <= 4
     - 2.025
     - 2.025
     - 2.025
     - mA
     - met
     - idle, schematic, extracted integrator, kit-cell logic
   * - Share of 40 samples with the corner in 3.8 to 4.2 MHz and 1 dB ripple (mc_yield)
     - >= 0.95
     - 1
     - 
     - 1
     - 
     - met
     - cal, schematic, extracted integrator
   * - Code reached under the high resistor and capacitor skew (code_near_0)
     - <= 2
     - 1
     - 
     - 1
     - 
     - met
     - cal, schematic, extracted integrator
   * - Code reached under the low resistor and capacitor skew (code_near_15)
     - >= 13
     - 14
     - 
     - 14
     - 
     - met
     - cal, schematic, extracted integrator
   * - Code difference, Verilator co-simulation against transistor logic (cosim_code)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - met
     - cosim, schematic, extracted integrator, both logic views
   * - Differential loop phase margin of each op-amp in place (pm_dm)
     - >= 45
     - 56.68 (ff_cold)
     - 60.41
     - 66.73 (ss_cold)
     - deg
     - met
     - dm_loop, schematic, extracted integrator
   * - Common-mode loop phase margin of each op-amp in place (pm_cm)
     - >= 45
     - 79.92 (ss_hot)
     - 82.74
     - 83.26 (ff_cold)
     - deg
     - met
     - cm_loop, schematic, extracted integrator
   * - Phase margin of the replica current loop (pm_vi)
     - >= 45
     - 60.59 (ff_cold)
     - 63.44
     - 64.74 (ss_hot)
     - deg
     - met
     - vi_loop, schematic
   * - Bias settled within 5 % after the supply ramp (startup)
     - <= 5
     - 0.08984 (ff_cold)
     - 0.1148
     - 0.1521 (ss_cold)
     - us
     - met
     - startup, schematic, extracted integrator, kit-cell logic
   * - Verilog-A model against transistors, calibrated corner (model_f3db)
     - <= 3
     - 0.3108 (ff_hot)
     - 0.6919
     - 0.8745 (ss_cold)
     - %
     - met
     - model, model against schematic with extracted integrator
   * - Self-checking bench failures (logic_bench)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - met
     - logic_tb, RTL in Icarus
   * - Unknown outputs after reset in Icarus (logic_reset)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - met
     - logic_reset, RTL in Icarus
   * - Routing and DRC violations from the OpenROAD flow (flow_violations)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - met
     - flow, routed layout of the stock flow
   * - Worst setup slack, slow and fast corners, 5 % derate (flow_setup)
     - >= 0
     - 28.17
     - 28.17
     - 28.17
     - ns
     - met
     - flow, routed layout of the stock flow
   * - Worst hold slack, slow and fast corners, 5 % derate (flow_hold)
     - >= 0
     - 0.1108
     - 0.1108
     - 0.1108
     - ns
     - met
     - flow, routed layout of the stock flow
   * - Input-referred noise, 10 kHz to 4 MHz, from .noise (stretch) (noise)
     - <= 120
     - 85.27 (ff_cold)
     - 105.3
     - 125.9 (ss_hot)
     - uV
     - missed
     - noise, schematic, extracted integrator
   * - Untrimmed output offset, sigma (stretch) (offset)
     - <= 4
     - 2.57
     - 
     - 2.57
     - mV
     - met
     - offset, schematic, extracted integrator

Rows of the specification that the run did not report: none.

The project's own rows cover the design review's findings.

.. list-table::
   :header-rows: 1
   :widths: 32 11 9 9 9 6 7 17

   * - Row
     - Limit
     - Least
     - tt
     - Greatest
     - Unit
     - Status
     - Bench and source
   * - Worst bank switch R_on x C_bit, channel at vcm (bank_tau)
     - <= 0.2
     - 0.01555 (ff_cold)
     - 0.03994
     - 0.1525 (ss_cold)
     - ns
     - met
     - bank, schematic
   * - Replica reset switch R_on x C_rep (reset_tau)
     - <= 0.5
     - 0.07819 (ff_cold)
     - 0.1635
     - 0.2587 (ss_hot)
     - ns
     - met
     - replica, schematic
   * - Calibration done after a 10 us supply ramp, cycles from en (powerup_cycles)
     - <= 64
     - 46
     - 46
     - 46
     - cycles
     - met
     - startup, schematic, extracted integrator, kit-cell logic
   * - Power-up code against a settled recalibration, absolute difference (powerup_code)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - met
     - startup, schematic, extracted integrator, kit-cell logic
   * - Output common mode off vcm after vcm late or a latched start, worst integrator (powerup_cm)
     - <= 100
     - 3.599 (ss_cold)
     - 6.658
     - 32.68 (ss_hot)
     - mV
     - met
     - powerup, schematic, extracted integrator
   * - Supply current after vcm late or a latched start, against the operating point (powerup_idd)
     - <= 5
     - 3.258e-05 (ff_hot)
     - 0.0001796
     - 0.0003504 (ss_cold)
     - %
     - met
     - powerup, schematic, extracted integrator
   * - Bias settled within 5 % after the supply ramp, budget (bias_settle)
     - <= 1
     - 0.08984 (ff_cold)
     - 0.1148
     - 0.1521 (ss_cold)
     - us
     - met
     - startup, schematic, extracted integrator, kit-cell logic
   * - Calibrated corner, slow process on the code 2 side of the code 1 to 2 boundary (f3db_ss_mid)
     - >= 3.8, <= 4.2
     - 3.874
     - 
     - 3.874
     - MHz
     - met
     - cal, schematic, extracted integrator
   * - Charge window, RTL against kit-cell logic, largest difference (cosim_window)
     - <= 0.05
     - 0.015
     - 0.015
     - 0.015
     - ns
     - met
     - cosim, schematic, extracted integrator, both logic views
   * - Unrounded target code from the replica's equation, inside the bank with half a code to spare (model_target_code)
     - >= 0.5, <= 14.5
     - 0.7757 (ss_hot)
     - 5.884
     - 13.64 (ff_cold)
     - 
     - met
     - model, model against schematic with extracted integrator

The common-mode loop is also judged at two crossed corners, slow transistors with the low
resistor and capacitor skew.

.. list-table::
   :header-rows: 1
   :widths: 32 11 9 9 9 6 7 17

   * - Row
     - Limit
     - Least
     - tt
     - Greatest
     - Unit
     - Status
     - Bench and source
   * - Common-mode loop phase margin of each op-amp in place, crossed corners (pm_cm_crossed)
     - >= 45
     - 66.58 (ss_hot_fastrc)
     - 
     - 67.98 (ss_cold_fastrc)
     - deg
     - met
     - cm_loop, schematic, extracted integrator
   * - Differential loop phase margin of each op-amp in place, crossed corners (pm_dm_crossed)
     - >= 45
     - 58.67 (ss_hot_fastrc)
     - 
     - 58.87 (ss_cold_fastrc)
     - deg
     - met
     - dm_loop, schematic, extracted integrator

The drawn integrator's own row runs its extracted netlist alone.

.. list-table::
   :header-rows: 1
   :widths: 32 11 9 9 9 6 7 17

   * - Row
     - Limit
     - Least
     - tt
     - Greatest
     - Unit
     - Status
     - Bench and source
   * - Loaded op-amp gain in the INT3 position, code 6 (int_a0)
     - >= 60
     - 63.38 (ss_hot)
     - 65.76
     - 67.59 (ff_cold)
     - dB
     - met
     - integrator, extracted layout

6. Calibration
==============

A request is held until en has been high for 32 cycles. The V/I loop then settles for 8 cycles
and the search tests the four bits from the MSB, three cycles a bit. From a cold start the code is
in the banks 46 cycles after en at every corner. With en already high the RTL puts it in the
banks 25 cycles after the cal_en rising edge, of which the two-flop synchroniser and the request
flop take three. The banks take the code once, at the end of the search.

The code is held until the next request. With a held code the corner falls by about 0.05 % for
each degree that the die warms and rises as it cools (the temperature record below, at a fixed
code), so a code held from one end of the temperature range puts the corner outside 3.8 to 4.2 MHz
at the other end. A receiver requests a calibration (a cal_en rising edge) after the die
temperature has moved.

The code map below comes from the model bench of the same run. The code is the one that the
replica's equation picks, and the calibration run's code at the same corner is given beside it.
The target code is the unrounded code that the search rounds, and must lie between 0.5 and 14.5.
The op-amp shift is the move of the model's corner from its op-amps' finite gain and bandwidth,
against the same model with ideal op-amps, which the replica does not see.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Calibration's code
     - Target code
     - Transistor corner (MHz)
     - Model corner (MHz)
     - Error (%)
     - Op-amp shift (%)
     - A0 (dB)
     - GBW (MHz)
     - R spread
     - C spread
   * - tt
     - 6
     - 6
     - 5.88
     - 4.002
     - 4.030
     - 0.69
     - +0.43
     - 65.7
     - 101.2
     - 1.000
     - 1.000
   * - ss_cold
     - 2
     - 2
     - 1.82
     - 3.954
     - 3.989
     - 0.87
     - +0.21
     - 63.6
     - 80.9
     - 1.098
     - 1.135
   * - ss_hot
     - 1
     - 1
     - 0.78
     - 3.955
     - 3.989
     - 0.85
     - +0.25
     - 63.1
     - 85.0
     - 1.167
     - 1.135
   * - ff_cold
     - 14
     - 14
     - 13.64
     - 3.982
     - 3.999
     - 0.45
     - +0.53
     - 67.8
     - 121.9
     - 0.835
     - 0.875
   * - ff_hot
     - 12
     - 12
     - 11.89
     - 4.027
     - 4.039
     - 0.31
     - +0.47
     - 63.3
     - 118.3
     - 0.888
     - 0.875

The calibrated corner against temperature was run with the model bench at the slow and fast
process corners (1.62 V with the high skew, 1.98 V with the low skew) from -40 to 85 C by
``make model`` on the same checkout, after the sign-off run. Both the model's corner and the
transistor filter's corner (schematic, extracted integrator) at the same code are given. The codes
are the model's. Near a code boundary the transistor calibration can take the neighbouring code,
whose corner lies nearer the limit, so the record bounds neither the code nor the corner of a
transistor calibration there.

.. list-table::
   :header-rows: 1

   * - process
     - temp_c
     - code
     - target_code
     - f3db_model_mhz
     - error_model_pct
     - f3db_transistor_mhz
     - error_transistor_pct
     - model_vs_transistor_pct
   * - ff
     - -40
     - 14
     - 13.645
     - 3.9993
     - -0.02
     - 3.9815
     - -0.46
     - 0.45
   * - ff
     - -25
     - 13
     - 13.478
     - 4.1191
     - +2.98
     - 4.0956
     - +2.39
     - 0.57
   * - ff
     - -10
     - 13
     - 13.299
     - 4.0945
     - +2.36
     - 4.0707
     - +1.77
     - 0.59
   * - ff
     - 5
     - 13
     - 13.107
     - 4.0677
     - +1.69
     - 4.0441
     - +1.10
     - 0.58
   * - ff
     - 20
     - 13
     - 12.903
     - 4.0394
     - +0.98
     - 4.0154
     - +0.38
     - 0.60
   * - ff
     - 35
     - 13
     - 12.688
     - 4.0089
     - +0.22
     - 3.9853
     - -0.37
     - 0.59
   * - ff
     - 50
     - 12
     - 12.461
     - 4.1237
     - +3.09
     - 4.1094
     - +2.74
     - 0.35
   * - ff
     - 65
     - 12
     - 12.223
     - 4.0888
     - +2.22
     - 4.0750
     - +1.87
     - 0.34
   * - ff
     - 85
     - 12
     - 11.891
     - 4.0393
     - +0.98
     - 4.0268
     - +0.67
     - 0.31
   * - ss
     - -40
     - 2
     - 1.817
     - 3.9886
     - -0.29
     - 3.9540
     - -1.15
     - 0.87
   * - ss
     - -25
     - 2
     - 1.718
     - 3.9676
     - -0.81
     - 3.9321
     - -1.70
     - 0.90
   * - ss
     - -10
     - 2
     - 1.611
     - 3.9449
     - -1.38
     - 3.9087
     - -2.28
     - 0.93
   * - ss
     - 5
     - 1
     - 1.497
     - 4.1619
     - +4.05
     - 4.1283
     - +3.21
     - 0.81
   * - ss
     - 20
     - 1
     - 1.375
     - 4.1336
     - +3.34
     - 4.0995
     - +2.49
     - 0.83
   * - ss
     - 35
     - 1
     - 1.248
     - 4.1031
     - +2.58
     - 4.0688
     - +1.72
     - 0.84
   * - ss
     - 50
     - 1
     - 1.113
     - 4.0708
     - +1.77
     - 4.0367
     - +0.92
     - 0.84
   * - ss
     - 65
     - 1
     - 0.970
     - 4.0369
     - +0.92
     - 4.0028
     - +0.07
     - 0.85
   * - ss
     - 85
     - 1
     - 0.776
     - 3.9890
     - -0.27
     - 3.9554
     - -1.11
     - 0.85

- ff: model code 14 to 13 between -40 C and -25 C
- ff: model code 13 to 12 between 35 C and 50 C
- ss: model code 2 to 1 between -10 C and 5 C
- worst model corner error = +4.05 % (ss at 5 C, code 1)
- worst transistor corner error at the model's code = +3.21 % (ss at 5 C, code 1)

.. image:: datasheet_temperature.png
   :alt: Calibrated corner and code against temperature

7. Response and linearity
=========================

The calibrated magnitude response at the five corners comes from the cal bench of the same run
(schematic, extracted integrator).

.. image:: datasheet_response.png
   :alt: Calibrated magnitude response at the five corners

The two-tone output spectrum at tt comes from the im3 bench of the same run, with 150 mV-peak tones
at 8 and 15 MHz. The third-order product lies at 1 MHz.

.. image:: datasheet_im3.png
   :alt: Two-tone output spectrum at tt

8. Verilog-A model
==================

``model/lrc_filter.va`` holds the filter as its equations: three integrators whose op-amps have a
single pole (A0, GBW), a tanh input stage and a tanh output limit, the phase-lead resistors, the
ladder resistors scaled by the resistor spread, and the bank and coupling capacitors at the code
scaled by the capacitor spread. Switches, device and wire parasitics and the common-mode feedback
are left out. The model bench takes A0 and GBW from the op-amp in place on lrc_bias, the spreads
from a ladder resistor and a bank unit, and the code from the replica's equation, all at the same
corner, and compares the model's corner with the transistor filter's at that code (rows
model_f3db and model_target_code above, and the code map of section 6).

The response at every code comes from the model with the op-amp and spreads of its tt run, by
``make model`` on the same checkout. From code 9 up the corner lies below 3.2 MHz, so the ripple to 3.2 MHz includes
the roll-off there.

.. list-table::
   :header-rows: 1

   * - code
     - f3db_mhz
     - ripple_db
     - atten8_db
     - notch_mhz
     - gain_db
   * - 0
     - 5.62168
     - 0.50377
     - 17.91876
     - 11.50537
     - -1.17885
   * - 1
     - 5.27576
     - 0.51311
     - 21.02449
     - 10.81309
     - -1.17886
   * - 2
     - 4.96944
     - 0.52174
     - 24.23249
     - 10.19945
     - -1.17886
   * - 3
     - 4.69634
     - 0.52975
     - 27.68765
     - 9.65192
     - -1.17886
   * - 4
     - 4.45138
     - 0.53719
     - 31.63905
     - 9.1603
     - -1.17887
   * - 5
     - 4.23047
     - 0.54412
     - 36.63337
     - 8.71631
     - -1.17887
   * - 6
     - 4.03025
     - 0.5506
     - 44.48171
     - 8.31348
     - -1.17887
   * - 7
     - 3.84797
     - 0.55666
     - 56.796
     - 7.94627
     - -1.17887
   * - 8
     - 3.68135
     - 0.56235
     - 43.82478
     - 7.61011
     - -1.17888
   * - 9
     - 3.52844
     - 1.02431
     - 39.4649
     - 7.30129
     - -1.17888
   * - 10
     - 3.38765
     - 1.69532
     - 37.09415
     - 7.01663
     - -1.17889
   * - 11
     - 3.25759
     - 2.54687
     - 35.5841
     - 6.75324
     - -1.17889
   * - 12
     - 3.13708
     - 3.54913
     - 34.54644
     - 6.50899
     - -1.17889
   * - 13
     - 3.02513
     - 4.66348
     - 33.80229
     - 6.28187
     - -1.1789
   * - 14
     - 2.92084
     - 5.85232
     - 33.25501
     - 6.07
     - -1.1789
   * - 15
     - 2.82348
     - 7.08479
     - 32.84686
     - 5.87197
     - -1.17891

The two-tone sweep of the model (code 6, tt parameters, tones at 8 and 15 MHz, product at 1 MHz)
gives the input-referred IM3 below each tone against the tone level. The transistor filter's IM3 at
150 mV is given in section 5.

.. list-table::
   :header-rows: 1

   * - tone_mv
     - im3_db
     - iip3_mv
     - floor_db
   * - 25
     - 114.609
     - 18329.8
     - 234.6
   * - 50
     - 102.559
     - 18321.1
     - 237.3
   * - 100
     - 90.494
     - 18296.2
     - 239.5
   * - 150
     - 83.415
     - 18259.0
     - 242.2
   * - 200
     - 78.368
     - 18206.2
     - 243.5
   * - 300
     - 71.178
     - 18054.3
     - 244.3
   * - 400
     - 65.973
     - 17840.1
     - 243.9

9. Mismatch
===========

40 fixed-seed mismatch samples were run at ss_cold, each a calibration transient and an AC
run at its code. Every sample found code 2. Their corners range from 3.943 to 3.966 MHz and their ripple
from 0.59 to 0.94 dB.

10. Layout
==========

The drawn core is one integrator (op-amp, common-mode feedback, both banks and phase-lead
resistors), drawn by ``layout/lrc_integrator.py``. It covers 131,276 um2 in the same run, whose
lrc_integrator configuration also holds its DRC, LVS and extraction.

.. image:: lrc_integrator_layout.png
   :alt: Layout of lrc_integrator
