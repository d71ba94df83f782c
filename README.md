# limner-rc

limner-rc is a self-calibrating channel-select filter for the I or Q baseband of a direct-conversion
mobile-TV receiver, on SKY130. It is a third-order elliptic active-RC low-pass filter with a 4.0 MHz
-3 dB corner, 0.5 dB design ripple and its stop-band edge at twice the passband edge. The corner is
set at every power-up by a master-slave calibration: a replica RC is charged for one period of the
20 MHz clock, a StrongARM comparator judges it against a ratiometric threshold, and a 4-bit
successive-approximation search picks the code of the MIM capacitor banks. The same code then
switches the banks of all three integrators and both coupling capacitors. One integrator (op-amp,
common-mode feedback and both banks) is drawn, and every row of the filter simulates its extracted
netlist. A Verilog-A model of the filter takes its op-amp, spreads and code from block runs at each
corner and carries the long temperature, code and linearity sweeps. The datasheet is
`doc/datasheet.rst`.

## 1. Block diagram

The signal path is on top and the calibration loop underneath.

```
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
   | lrc_search (RTL or kit cells) behind kit-cell buffers, override mux     |
   +----- clk  rst_n  en  cal_en  code_ovr  code_in3..0  cal_done  code3..0 -+
```

## 2. Results

The table gives the figures of the clean-clone `.ci/run` of commit 3d9c593 (its whole
`signoff run`), which ended in SIGNOFF PASS for all three configurations. Every figure comes from
the filter with the extracted integrator in place, the other blocks on their schematics, and the
search logic as RTL through d_cosim, except the startup, idle and cosim benches, which run the
logic as kit cells at transistor level, and the model rows, which compare the Verilog-A model with
that filter. The noise row is a stretch row and gates nothing. The datasheet
([doc/datasheet.rst](doc/datasheet.rst), section 5) lists every row of the same run with its
least, typical and greatest value and its source, and gives the code map, the temperature record,
the mismatch results, the model's sweeps and the plots.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|-----|-------|----|---------|--------|---------|--------|
| Calibrated code (cal) | | 6 | 2 | 1 | 14 | 12 |
| Calibrated -3 dB corner, MHz (cal) | 3.8 to 4.2 | 4.002 | 3.954 | 3.955 | 3.982 | 4.027 |
| Passband ripple to 3.2 MHz, dB (cal) | 1.0 or less | 0.55 | 0.77 | 0.76 | 0.61 | 0.59 |
| Attenuation at 8 MHz, dB (cal) | 28 or more | 45.3 | 57.2 | 57.5 | 41.3 | 39.9 |
| Calibration done, cycles (cal) | 64 or less | 46 | 46 | 46 | 46 | 46 |
| Input-referred IM3, dB (im3) | 55 or more | 88.1 | 77.3 | 83.0 | 93.3 | 97.9 |
| Model against transistors, corner error, % (model) | 3 or less | 0.69 | 0.87 | 0.85 | 0.45 | 0.31 |
| Unrounded target code (model) | 0.5 to 14.5 | 5.88 | 1.82 | 0.78 | 13.64 | 11.89 |
| Power-up cycles from a 10 us ramp (startup) | 64 or less | 46 | 46 | 46 | 46 | 46 |
| Power-up code against a settled search (startup) | equal | 0 | 0 | 0 | 0 | 0 |
| Bias settling after the ramp, us (startup) | 1 or less | 0.11 | 0.15 | 0.14 | 0.09 | 0.11 |
| Differential loop margin, deg (dm_loop) | 45 or more | 60.4 | 66.7 | 62.1 | 56.7 | 57.5 |
| Common-mode loop margin, deg (cm_loop) | 45 or more | 82.7 | 81.5 | 79.9 | 83.3 | 82.3 |
| V/I loop margin, deg (vi_loop) | 45 or more | 63.4 | 61.3 | 64.7 | 60.6 | 64.5 |
| Output common mode after vcm late, mV (powerup) | 100 or less | 6.7 | 3.6 | 32.7 | 28.7 | 8.9 |
| Bank switch R_on x C_bit, ns (bank) | 0.2 or less | 0.040 | 0.153 | 0.090 | 0.016 | 0.026 |
| Reset switch R_on x C_rep, ns (replica) | 0.5 or less | 0.163 | 0.180 | 0.259 | 0.078 | 0.160 |
| Input-referred noise, uVrms (noise, stretch) | 120 or less | 105.3 | 97.8 | 125.9 | 85.3 | 109.5 |

The corner of the slow process at 10 C, where it changes between codes 1 and 2, is 3.874 MHz (row
f3db_ss_mid). At ss_cold all 40 mismatch samples met the corner and the ripple (row mc_yield). At
tt the idle supply current is 2.02 mA (limit 4 mA), the code of the RTL view equals that of the
kit-cell logic with their charge windows 0.015 ns apart (cosim), and the untrimmed output offset
has a sigma of 2.57 mV over 40 samples (stretch, limit 4 mV). The logic's self-checking bench
counts no failure and its Icarus reset test no unknown output. The OpenROAD flow routes lrc_cal
with no violation, 28.17 ns of worst setup slack and 0.111 ns of worst hold slack over its slow
and fast corners with a 5 % derate. The drawn integrator passes DRC and LVS and covers
131,276 um2. The two crossed corners that the common-mode loop once failed give 66.6 and 68.0 deg
(signoff/limner-rc-crossed.toml). Four planted faults (a narrow replica reset switch, a long
ladder resistor pair, a search that drops its last decision, and an open via on bit 0 of the
drawn bank) are each caught. `doc/design_notes.rst` records the runs behind the design's changes
and the recorded runs outside sign-off, and `doc/design_review.rst` the review's findings with the
rows and runs that cover them.

The noise stretch row is missed at ss_hot (125.9 uVrms against 120). It gates nothing, and
`signoff/pending` lists it with its best figure; `doc/design_notes.rst` (section 1.8) gives its
breakdown and three recorded attempts.

## 3. Use

The project needs the tools of its machine image on the path: `signoff` (the sign-off command),
ngspice with its vlnggen script, Verilator, Icarus Verilog, Yosys with read_slang, Magic, Netgen,
KLayout and the klayout module in `$PYTHON_EXE`, OpenVAF, OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. Python 3 needs numpy and pytest, and
`make datasheet` also needs matplotlib, which it installs with pip where it is missing. The
measurement scripts need nothing of scipy so far, so it is not installed. Only a `signoff run`
that ends in SIGNOFF PASS is signed off. Two commands cover normal use:

| Command | What it does |
|---------|--------------|
| `make typ` | builds both views of the search logic and the extracted integrator, then runs the calibration and two-tone benches at typical and prints the code, the corner, the ripple and the IM3 |
| `make test` | builds everything from source, runs the measurement tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The other targets are listed below.

| Command | What it does |
|---------|--------------|
| `make corners` | the calibration and two-tone benches at the five corners |
| `make mc` | 40 fixed-seed mismatch samples of the calibration at ss_cold |
| `make core` | draws the integrator and runs its DRC, LVS, extraction and own row (signoff/lrc_integrator.toml) |
| `make crossed` | each block's shortest bench and the calibration at eight crossed corners |
| `make wells` | the calibration with the bank switches' p-well junctions in place, at ss_cold and ff_hot |
| `make boundary` | 8 mismatch samples of the slow process at its code 1/2 boundary |
| `make model` | the model bench at the five corners, the calibrated corner against temperature at the slow and fast process corners, and the model's response at every code and two-tone sweep, into `build/model` |
| `make logic` | the logic's self-checking bench, its Icarus reset test and the OpenROAD flow of lrc_cal |
| `make flow` | the OpenROAD flow alone, into `build/flow` |
| `make datasheet` | `make model`, then the sign-off runs unless `build/signoff` holds them, then `doc/datasheet.rst` and its plots from `doc/datasheet.in.rst` |

SIGNOFF OPEN means that every failing item is on the pending list.

## 4. Files

The folders hold the following.

| Folder | Contents |
|--------|----------|
| `cells/` | one hand-written SPICE subcircuit a block, `lrc_top.sp` at the top, and the RTL view of the search logic for d_cosim |
| `rtl/` | `lrc_search.sv` (the search), `lrc_cal.sv` (search and override mux), the d_cosim wrapper and the Yosys script |
| `layout/` | the klayout.db script of the drawn integrator and its plot script |
| `model/` | the Verilog-A filter, its bench against the transistor filter, its sweeps and the temperature record |
| `flow/` | the OpenROAD flow's configuration, constraints and slack script for lrc_cal |
| `benches/` | ngspice decks of every row, their fixtures, the logic testbench, and the configurations of the recorded runs |
| `scripts/` | the kit-cell netlist writer, the extraction reducer, the loop, cosim, logic and flow benches, the IM3 and log checks, and the datasheet writer |
| `tests/` | pytest tests of the scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configurations with the project's own rows, and the pending list |
| `doc/` | the datasheet with its template and plots, the design review, the design notes and the layout plot |
