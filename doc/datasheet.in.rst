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

Every figure in this section comes from @@run_name@@. The last column names the bench and whether
the figure comes from the schematic, the extracted layout or the model. "Schematic, extracted
integrator" means that the drawn integrator's extracted netlist (capacitance only) stands in all
three integrators, and every other block is its schematic. The search logic runs as RTL through
d_cosim unless the kit-cell logic is named. Least and greatest are taken over the corners, and a
single value is given where a row holds at one corner only. The run's verdicts were
@@verdicts@@. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed
is on the project's pending list.

The rows of the specification are listed first.

@@rows_locked@@

Rows of the specification that the run did not report: @@rows_missing@@.

The project's own rows cover the design review's findings.

@@rows_own@@

The common-mode loop is also judged at two crossed corners, slow transistors with the low
resistor and capacitor skew.

@@rows_crossed@@

The drawn integrator's own row runs its extracted netlist alone.

@@rows_core@@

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

@@model_corners@@

The calibrated corner against temperature was run with the model bench at the slow and fast
process corners (1.62 V with the high skew, 1.98 V with the low skew) from -40 to 85 C by
``make model`` on the same checkout, after the sign-off run. Both the model's corner and the
transistor filter's corner (schematic, extracted integrator) at the same code are given. The codes
are the model's. Near a code boundary the transistor calibration can take the neighbouring code,
whose corner lies nearer the limit, so the record bounds neither the code nor the corner of a
transistor calibration there.

@@temperature@@

@@temperature_summary@@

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

@@model_response@@

The two-tone sweep of the model (code 6, tt parameters, tones at 8 and 15 MHz, product at 1 MHz)
gives the input-referred IM3 below each tone against the tone level. The transistor filter's IM3 at
150 mV is given in section 5.

@@model_im3@@

9. Mismatch
===========

@@samples@@ fixed-seed mismatch samples were run at ss_cold, each a calibration transient and an AC
run at its code. @@sample_codes@@. Their corners range from @@sample_f3db@@ and their ripple
from @@sample_ripple@@.

10. Layout
==========

The drawn core is one integrator (op-amp, common-mode feedback, both banks and phase-lead
resistors), drawn by ``layout/lrc_integrator.py``. It covers @@core_area@@ in the same run, whose
lrc_integrator configuration also holds its DRC, LVS and extraction.

.. image:: lrc_integrator_layout.png
   :alt: Layout of lrc_integrator
