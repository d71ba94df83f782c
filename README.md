# limner-rc

limner-rc is a self-calibrating channel-select filter for the I or Q baseband of a direct-conversion
mobile-TV receiver, on SKY130. It is a third-order elliptic active-RC low-pass filter with a 4.0 MHz
-3 dB corner, 0.5 dB design ripple and its stop-band edge at twice the passband edge. The corner is
set at every power-up by a master-slave calibration: a replica RC is charged for one period of the
20 MHz clock, a StrongARM comparator judges it against a ratiometric threshold, and a 4-bit
successive-approximation search picks the code of the MIM capacitor banks. The same code then
switches the banks of all three integrators and both coupling capacitors.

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
   | lrc_cal (kit cells): en hold, SAR search, override mux, cal_done        |
   +----- clk  rst_n  en  cal_en  code_ovr  code_in3..0  cal_done  code3..0 -+
```

## 2. Results

The table gives the figures of single-bench runs of this tree, each
`signoff sim signoff/limner-rc.toml BENCH --corner C --samples 0`. Every figure comes from the
schematic, with the search logic as kit cells at transistor level. No block is drawn yet, so no
figure comes from an extracted layout, and the Verilog-A model is not built yet. After a whole
`signoff run`, `build/signoff/limner-rc/spec/table.md` holds every figure.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|-----|-------|----|---------|--------|---------|--------|
| Calibrated code (cal) | | 6 | 2 | 1 | 14 | 12 |
| Calibrated -3 dB corner, MHz (cal) | 3.8 to 4.2 | 4.038 | 3.995 | 3.996 | 4.006 | 4.051 |
| Passband ripple to 3.2 MHz, dB (cal) | 1.0 or less | 0.56 | 0.74 | 0.73 | 0.55 | 0.54 |
| Attenuation at 8 MHz, dB (cal) | 28 or more | 49.6 | 54.3 | 54.1 | 45.6 | 43.2 |
| Calibration done, cycles (cal) | 64 or less | 46 | 46 | 46 | 46 | 46 |
| Power-up cycles from a 10 us ramp (startup) | 64 or less | 46 | 46 | 46 | 46 | 46 |
| Power-up code against a settled search (startup) | equal | 6, 6 | 2, 2 | 1, 1 | 14, 14 | 12, 12 |
| Bias settling after the ramp, us (startup) | 1 or less | 0.11 | 0.15 | 0.15 | 0.08 | 0.11 |
| Input-referred IM3, dB (im3) | 55 or more | 100.0 | 88.3 | 94.0 | 106.1 | 110.6 |
| Idle supply current, mA (idle) | 4.0 or less | 2.02 | | | | |
| Differential loop phase margin, deg (dm_loop) | 45 or more | 61.2 | | | | |
| Common-mode loop phase margin, deg (cm_loop) | 45 or more | 63.8 | | | | |
| V/I loop phase margin, deg (vi_loop) | 45 or more | 63.4 | | | | |
| Output noise, uVrms (noise, stretch) | 120 or less | 102.9 | | | | |

The slow process at 15 C, between the two slow corners, finds code 2 and a corner of 3.906 MHz.
The IM3 figures at ss_cold, ss_hot and ff_cold come from an earlier whole run (commit 22d435d),
before the reset of the replica was moved out of the decide cycle; the code that the tone run
holds did not change at those corners. Blank cells were not run alone; the whole `signoff run`
covers them. In a clean-clone run of commit c5431cf, stopped after 79 minutes, 25 of the 26
mismatch samples at ss_cold that had finished found code 2 and met the corner and the ripple
(samples 19 and 31, which had missed before the reset was moved, among them); sample 13 found
code 3 and a corner of 3.776 MHz. Samples 8, 14, 16 and 20 were still in ngspice's transient
operating point after 40 minutes. The row needs 38 of 40, so it is on the pending list.

## 3. Use

The project needs the tools of its machine image on the path: `signoff` (the sign-off command),
ngspice, Yosys with read_slang, and the sky130A kit under `$PDK_ROOT`. Python 3 needs numpy and
pytest. The measurement scripts need nothing of scipy so far, so it is not installed. Two commands cover normal use:

| Command | What it does |
|---------|--------------|
| `make typ` | synthesises the search logic to kit cells, then runs the calibration and the two-tone benches at typical and prints the code, the corner, the ripple and the IM3 |
| `make test` | builds everything from source, runs the measurement tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make corners` runs the calibration and two-tone benches at the five corners, and `make mc` runs 40
fixed-seed mismatch samples of the calibration at ss_cold. `make core`, `make model`, `make logic`
and `make datasheet` belong to parts that are not built yet, and say so.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, which is the state of this first cut.

## 4. Files

| Folder | Contents |
|--------|----------|
| `cells/` | one hand-written SPICE subcircuit a block, `lrc_top.sp` at the top |
| `rtl/` | `lrc_cal.sv`, the search logic, and its Yosys script |
| `benches/` | ngspice decks of every row, and `top_fixture.sp`, the receiver around lrc_top |
| `scripts/` | the netlist writer for the synthesised logic and the IM3 measurement |
| `tests/` | pytest tests of the scripts, with their inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration with the project's own rows, and the pending list |
| `doc/` | the design review and the design notes |
