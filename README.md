# canmatch

canmatch is a 16-word by 16-bit binary CAM hard macro for IHP SG13G2, the fully associative tag store of a small TLB. A search returns 16 latched match bits, a hit flag and the lowest matching word address. Every match line rests at ground and is charged through a gated PMOS fed by three binary-weighted segments. The gated PMOS drives a small sense node that reaches the line through a clamp NMOS on a shared bias, so a matching line stops near 0.3 V while its sense node rises to the supply, trips the row's sense device and switches its gated PMOS off. A missing row is held low by its cell pull-downs, and a replica row that always matches cuts every other row and opens the match latches. The segment code is chosen after reset by a calibration search through a transistor timing window, so the charge current tracks process, supply and temperature.

The macro runs on one supply of 1.08 to 1.32 V from -40 to 105 C. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 key[15:0] --> sl_driver x16 --> sl/slb --------------------+--------------------+
                    ^                                       |                    |
 se ------> search_ctrl --> se_i, en, en_b, code_b[2:0] --> | 16 x cam_row       | replica_row
 ml_bias (clamp bias) --> vb -----------------------------> |                    |
 we ----------^   ^   ^                                     |  ml_core (ml_sense |  ml_core (2 masked
                  |   |  dummy search line                  |  + 2 cam_cell)     |  cells) + 16
 clk --> cal_window (kit flip-flops)                        |  + 14 cam_cell     |  replica_cell
   ^        | cal_se     ^ fire_rep                         |        | match     |        | fire_rep
   |        v            +----------------------------------|--------|-----------+        v
 cal_search (SystemVerilog, Verilator in ngspice)           |        |            laen_buffer
   code[2:0], cal_done, cal_go  <-- cal_fired               |        |            repf_b, laen
                                                            |        v
 wa[3:0], we --> wl_decoder --> wl[15:0] -------------------+   prio_enc --> hit, addr[3:0]
 wd[15:0] ----> bl_driver x16 --> bl/blb -------------------+
```

## Results

The table below gives the rows of the specification with the run that made each figure. Every figure comes from the schematic (xschem leaf cells and hand-written SPICE levels, estimated wire loads), since the core is not drawn yet. Rows that are not met or not built, and parts not built yet, are listed in `signoff/pending`.

The figures come from the sign-off run of `bash .ci/run` on a fresh clone of commit 40aa8e5 (with an empty HOME), on this machine (8 cores). That run ended in `SIGNOFF OPEN` and exit 0: every failure is on the pending list.

| Row | Limit | Figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| pattern_tt | 0 errors | 0 | tt | pattern, code 3 | met, schematic |
| pattern_corners | 0 errors | 0 at tt, ss, ff, sf, fs | all | pattern, codes 3, 3, 2, 3, 4 | met, schematic; asks for the extracted core, not drawn yet |
| search_delay | at most 3.0 ns | 1.79 (tt), 2.73 (ss), 1.51 (ff), 2.21 (sf), 2.28 (fs) ns | all | pattern | met, schematic; asks for the extracted core, not drawn yet |
| ml_energy | at most 0.65 | 1.165, with the drivers of `en`, `en_b`, `repf_b` and `laen` counted with the rows | tt | energy, code 3 | unmet after three recorded attempts, pending |
| search_power | at most 1.0 mW | 0.48 mW | tt | pattern | met, schematic |
| le_margin | at least 80 ps | 206 ps, worst of 20 samples | ss | margin, codes 3 and 4 | met, schematic; asks for the extracted core, not drawn yet |
| miss_margin | at least 100 mV | 88.2 mV, worst of 20 samples; the 5 samples at code 4 gave 88.2 to 97.0 mV, the 15 at code 3 104.8 to 122.6 mV; each row's trip read on a line at least 4.73 times slower at the calibrated code, less the rise of the clamp bias | ss | margin | unmet, schematic, pending |
| model_delay | at most 15 % | model not built | all | | pending |
| logic_bench, logic_reset | 0 | benches not built | | | pending |
| flow_violations, flow_slack_slow, flow_slack_fast | 0 | flow not built | | | pending |
| standby_leakage (stretch) | at most 2 uA | 27.3 uA, of which the clamp bias draws 22.9 uA | ff | leakage, code 7 | unmet, printed |
| ml_peak (stretch) | at most 0.75 V | 0.439 V | ff | array, code 2 | met, schematic |

The CI run took 1863 s of wall time on this machine. Its bench runs, read from each run's own CPU time, took 209.1 CPU minutes, over the 200 that a run on a machine of 2 cores needs to land within its 120 minutes, and the row is listed in `signoff/pending`. The CPU table gives each bench's runs, CPU minutes, accepted time points and transient iterations: margin 20 runs, 162.8 minutes, 72222 points (the longest run 8.5 minutes, 3674 points); pattern 5 runs, 36.2 minutes, 16710 points; energy 4.8; array 4.4; leakage 0.9. The run before it, on commit 64aaacd, took 1820 s and 201.2 CPU minutes and ended in `SIGNOFF FAIL`, because margin sample 16 stopped on a time step (design note on the margin sample that stopped on a time step). The settings tried to shorten the runs are in the design note on the CPU time of the CI run.

In this revision the clamp bias is one always-on chain (four copies of the former one, 11.5 uA at tt) with a 3.1 pF MIM capacitor over the array, so calibration and search run on the same devices and the same level; it replaces a boost of 24 copies that ran only during calibration, whose level differed from the search level by up to 18 mV over mismatch. Reset must be held 0.7 us after power-up for it. The `energy` bench counts the drivers of `en`, `en_b`, `repf_b` and `laen` with the rows, which puts the energy ratio at 1.165 instead of 0.771. The `margin` bench settles the bias to each sample's own level and reads each row's trip level less the rise of the bias in its slow search, which one-hit searches on two samples confirmed within 0.4 mV. The calibration clock is given as 500 to 525 MHz, with runs at both limits. The design notes on the one-level bias, match-line energy, the calibration clock and the CPU time of the CI run give the runs, and the design review keeps the findings of the review of the landed design and of the changed plan (sections 7 and 8).

## Use

Two commands on a fresh machine of this project's kind, from a clone:

```
make pattern        # builds netlists, the Verilator library and stimuli, then runs the pattern bench at tt
bash .ci/run        # installs what it uses, runs the tests (make test) and the whole sign-off
```

`make test` alone runs the pytest tests of the measurement code. Runs too long for CI are make targets whose results are recorded in `doc/`: `make block-row_energy` (one missing row's charge by phase at five corners), `make block-ml_bias` and `make block-ml_bias_mismatch` (start-up, hand-over, burst sag and kick of the clamp bias, and the hand-over over 20 mismatch seeds), `make clock-limits` (calibration and searches at 500 and 525 MHz), `make margin-one-hit` (the margin bench's trip levels against searches with one hit), `make crossings` and `make crossings-core` (block benches at the crossings of the ranges), `make modes` (`we` and `rst_n` during a search), `make drift` and `make drift-axes` (code frozen at one end of the ranges), and `make se-limits` (searches at the least `se` high and low times).

`make layout` draws the match-line core with Magic into `build/layout/`, `make area` estimates the macro's area from it, and `make plots` draws the picture of the core in `doc/plots/` (KLayout's Python, `$PYTHON_EXE`).

The project needs these tools where the machine image puts them: ngspice 45 with its `vlnggen` script, xschem, Verilator, Magic, Yosys (for `make area`), KLayout's Python module (for `make plots`), Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. CI runs it on both configurations, `signoff/ml_core.toml` (the drawn core: DRC, LVS, its bench on the extraction and its planted faults) and `signoff/canmatch.toml` (the macro). Only a last line of `SIGNOFF PASS` from `signoff run` on each means that part is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by the Makefile into `build/netlist/` |
| `netlist/` | hand-written SPICE levels: `ml_core`, `ml_core_rows` (three mirrored rows), `cam_row`, `replica_row`, `canmatch_analog`, `cal_window`, `cal_logic`, and the baseline row of the energy bench |
| `layout/` | Magic Tcl script of the drawn core (`cam_cell`, `ml_sense`, `ml_core`, `ml_core_rows`) and its plot script |
| `rtl/` | calibration search in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks of the sign-off benches, and block benches under `benches/blocks/` |
| `canmatch/` | stimulus generation and measurement code, tested in `tests/` |
| `tests/cases/` | writes and searches of the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block datasheets, design review and design failure notes |
