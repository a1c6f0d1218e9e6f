# canmatch

canmatch is a 16-word by 16-bit binary CAM hard macro for IHP SG13G2, the fully associative tag store of a small TLB. A search returns 16 latched match bits, a hit flag and the lowest matching word address. Every match line rests at ground and is charged through a gated PMOS fed by three binary-weighted segments. The gated PMOS drives a small sense node that reaches the line through a clamp NMOS on a shared bias, so a matching line stops near 0.3 V while its sense node rises to the supply, trips the row's sense device and switches its gated PMOS off. A missing row is held low by its cell pull-downs, and a replica row that always matches cuts every other row and opens the match latches. The segment code is chosen after reset by a calibration search through a transistor timing window, so the charge current tracks process, supply and temperature.

The macro runs on one supply of 1.08 to 1.32 V from -40 to 105 C. Its match-line core, the sense amplifier with two cells that every row repeats, is drawn in Magic on a row pitch of 4.21 um and simulated from its extraction in every bench. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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

The table below gives the rows of the specification with the run that made each figure. The match-line core (the sense amplifier and two cells, used by every word row and the replica row) is drawn in Magic, and every bench simulates its extraction (capacitance only); the other cells and blocks are schematic, with the wire loads of the extracted cell where they sit in the array. Each row says which. Rows that are not met or not built, and parts not built yet, are listed in `signoff/pending`.

The figures come from the sign-off run of `bash .ci/run` on a fresh clone of commit 98ff635 (with an empty HOME), on this machine (8 cores). That run ended in `SIGNOFF PASS` for the drawn core (`signoff/ml_core.toml`) and `SIGNOFF OPEN` for the macro (`signoff/canmatch.toml`), exit 0: every failure is on the pending list. The rows `model_delay` and `logic_bench` come from the CI run on commit 3c3f36a, whose benches gave the same figures for every other row. That run ended in `SIGNOFF PASS` for the drawn core and `SIGNOFF FAIL` for the macro: every row met or pending, but the planted unit-length fault was not caught at fs, where the faulted segment fired after `se` fell in the model's sweeps (design note on the model fault). The sweeps now hold `se` high for 10 ns; no CI run has checked that yet, and the fault stands in `signoff/pending`.

| Row | Limit | Figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| core_function | 0 errors | 0 at tt, ss, ff, sf, fs | all | core (drawn core), codes 3, 4, 3, 4, 5 | met, extracted |
| pattern_tt | 0 errors | 0 | tt | pattern, code 3 | met, extracted core |
| pattern_corners | 0 errors | 0 at tt, ss, ff, sf, fs | all | pattern, codes 3, 4, 2, 3, 4 | met, extracted core |
| search_delay | at most 3.0 ns | 1.98 (tt), 2.89 (ss), 1.64 (ff), 2.45 (sf), 2.51 (fs) ns | all | pattern | met, extracted core |
| ml_energy | at most 0.65 | 1.382, with the drivers of `en`, `en_b`, `repf_b` and `laen` counted with the rows | tt | energy, code 3 | unmet after three recorded attempts, extracted core, pending |
| search_power | at most 1.0 mW | 0.59 mW | tt | pattern | met, extracted core |
| le_margin | at least 80 ps | 261 ps, worst of 20 samples | ss | margin, codes 4 and 5 | met, extracted core |
| miss_margin | at least 100 mV | 63.1 mV, worst of 20 samples; the 17 samples at code 4 gave 68.5 to 84.3 mV, the 3 at code 5 63.1 to 64.8 mV | ss | margin | unmet, extracted core, pending |
| model_delay | at most 15 % | 1.35 (tt), 1.73 (ss), 1.64 (ff), 1.23 (sf), 1.49 (fs) % | all | model, codes 3, 4, 2, 3, 4 | met, real-number model against the whole macro with the extracted core |
| logic_bench | 0 failures | 0 in 1512 checks | tt | logic (Verilator, model with `cal_search`) | met, RTL and model |
| logic_reset | 0 unknown outputs | 0 in 570 reads | tt | reset (Icarus) | met, RTL |
| flow_violations | 0 | 0 routing and antenna violations | | flow (OpenROAD) | met, routed logic |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.264 ns (slow), 0.124 ns (fast), 5 % derate, 540 MHz | slow, fast | flow | met, routed logic |
| standby_leakage (stretch) | at most 2 uA | 27.3 uA, of which the clamp bias draws 22.9 uA | ff | leakage, code 7 | unmet, printed, extracted core |
| ml_peak (stretch) | at most 0.75 V | 0.450 V | ff | array, code 3 | met, extracted core |

The drawn core passes the kit's DRC and LVS, alone and as a tile of three rows with the middle one mirrored, and its two planted faults (a layout slip that LVS catches, a circuit slip that its bench catches) are caught. Its area is 40.63 by 4.21 um at the row pitch, and the macro is estimated at about 12600 um2 (`make area`, datasheet section 6).

The CI run took 2577 s of wall time on this machine. Its bench runs, read from each run's own CPU time, took 262.6 CPU minutes for the macro and 7.0 for the core, over the 200 that a run on a machine of 2 cores needs to land within its 120 minutes, and the row is listed in `signoff/pending`: margin 20 runs, 199.6 minutes, 71507 points (the longest run 10.7 minutes, 3682 points); pattern 5 runs, 49.5 minutes; energy 6.2; array 4.9; leakage 1.2; flow 1.2; reset under 0.1; core 5 runs, 7.0 minutes. The same benches on the commit before (b27bcd9), in a run with less else on the machine, gave the same figures in 247.0 and 6.7 CPU minutes. The settings tried to shorten the runs are in the design note on the CPU time of the CI run.

Against the schematic of the revision before (CI run on commit 40aa8e5), the extraction and the wire of the drawn pitch slowed every stage: the search delay at ss went from 2.73 to 3.01 ns, over its limit, until the latch and its output stage were widened (design note on the search delay over 3 ns on the extraction), the energy ratio rose from 1.165 to 1.382, mostly in the control lines along the rows, and the miss margin fell from 88.2 to 63.1 mV, because the clamp drawn in four fingers trips lower and the slower core moves calibration to stronger codes (design notes on match-line energy and on the miss margin). The design review keeps the findings of the review of the drawn core (section 9).

## Use

Two commands on a fresh machine of this project's kind, from a clone:

```
make pattern        # builds netlists, the Verilator library and stimuli, then runs the pattern bench at tt
bash .ci/run        # installs what it uses, runs the tests (make test) and the whole sign-off
```

`make test` alone runs the pytest tests of the measurement code. Runs too long for CI are make targets whose results are recorded in `doc/`: `make block-row_energy` (one missing row's charge by phase at five corners), `make block-ml_bias` and `make block-ml_bias_mismatch` (start-up, hand-over, burst sag and kick of the clamp bias, and the hand-over over 20 mismatch seeds), `make clock-limits` (calibration and searches at 500 and 525 MHz), `make margin-one-hit` (the margin bench's trip levels against searches with one hit), `make crossings` and `make crossings-core` (block benches at the crossings of the ranges), `make modes` (`we` and `rst_n` during a search), `make drift` and `make drift-axes` (code frozen at one end of the ranges), and `make se-limits` (searches at the least `se` high and low times).

`make layout` draws the match-line core with Magic into `build/layout/`, `make area` estimates the macro's area from it, and `make plots` draws the picture of the core (KLayout's Python, `$PYTHON_EXE`) and the model bench's plots at tt (matplotlib, installed by the target into a virtual environment under `build/`) in `doc/plots/`. `make model-records` runs the model bench at both ends of the supply and temperature ranges at every process and records the model's calibration and its drift after calibration (datasheet section 5.4). `make logic-bench` runs the logic bench, and `make logic-plant` checks that it catches the guard step dropped from the calibration logic. `make reset-test` and `make flow` run the reset test and the OpenROAD flow of the calibration logic outside the sign-off, and `make reset-plant` checks that the reset test catches a register left out of the reset.

The project needs these tools where the machine image puts them: ngspice 45 with its `vlnggen` script, xschem, Verilator, Icarus Verilog, Magic, Yosys with `read_slang`, OpenROAD with its flow scripts (ORFS), KLayout's Python module (for `make plots`), Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. CI runs it on both configurations, `signoff/ml_core.toml` (the drawn core: DRC, LVS, its bench on the extraction and its planted faults) and `signoff/canmatch.toml` (the macro). Only a last line of `SIGNOFF PASS` from `signoff run` on each means that part is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by the Makefile into `build/netlist/` |
| `netlist/` | hand-written SPICE levels: `ml_core`, `ml_core_rows` (three mirrored rows), `cam_row`, `replica_row`, `canmatch_analog`, `cal_window`, `cal_logic`, and the baseline row of the energy bench |
| `layout/` | Magic Tcl script of the drawn core (`cam_cell`, `ml_sense`, `ml_core`, `ml_core_rows`) and its plot script |
| `flow/` | OpenROAD flow script, configuration and constraints of the calibration logic |
| `rtl/` | calibration search in SystemVerilog, its co-simulation wrapper, the real-number model `canmatch_model`, and the reset test, logic bench and model testbench (`rtl/tb/`) |
| `benches/` | ngspice decks of the sign-off benches, the model bench (`benches/model/`, decks written by `canmatch/model_decks.py`), and block benches under `benches/blocks/` |
| `canmatch/` | stimulus generation and measurement code, tested in `tests/` |
| `tests/cases/` | writes and searches of the benches, and the model's parameter file of the tt corner |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block datasheets, design review and design failure notes |
