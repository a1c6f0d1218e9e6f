# canmatch

canmatch is a 16-word by 16-bit binary CAM hard macro for IHP SG13G2, the fully associative tag store of a small TLB. A search returns 16 latched match bits, a hit flag and the lowest matching word address. Every match line rests at ground and is charged through a gated PMOS fed by three binary-weighted segments. The gated PMOS drives a small sense node that reaches the line through a clamp NMOS on a shared bias, so a matching line stops near 0.3 V while its sense node rises to the supply, trips the row's sense device and switches its gated PMOS off. A missing row is held low by its cell pull-downs, and a replica row that always matches cuts every other row and opens the match latches. The segment code is chosen after reset by a calibration search through a transistor timing window, so the charge current tracks process, supply and temperature.

The macro runs on one supply of 1.08 to 1.32 V from -40 to 105 C. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 key[15:0] --> sl_driver x16 --> sl/slb --------------------+--------------------+
                    ^                                       |                    |
 se ------> search_ctrl --> se_i, en, en_b, code_b[2:0] --> | 16 x cam_row       | replica_row
 cal_done --> ml_bias (clamp bias) --> vb ---------------> |                    |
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

The table below gives the rows of the specification with the run that made each figure. Every figure comes from the schematic (xschem leaf cells and hand-written SPICE levels, estimated wire loads), since the core is not drawn yet. Rows that are not met or not built are listed in `signoff/pending`.

The figures come from the sign-off run of `bash .ci/run` on a fresh clone of commit a6e04b5, on this machine (8 cores). Its pattern bench at ff printed one error, a false one from its calibration check, which read a rising edge of `cal_fired` where the window had held its power-up state through a first trial that fired. The check now reads the level of `cal_fired` when `cal_done` rises, and the same run's waveforms give no error at any corner (re-measured from that run's folders, not re-simulated).

| Row | Limit | Figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| pattern_tt | 0 errors | 0 | tt | pattern, code 3 | met, schematic |
| pattern_corners | 0 errors | 0 at tt, ss, ff, sf, fs | all | pattern, codes 3, 5, 2, 4, 4 | pending: extracted core not drawn |
| search_delay | at most 3.0 ns | 1.96 (tt), 2.79 (ss), 1.44 (ff), 2.19 (sf), 2.32 (fs) ns | all | pattern | pending: extracted core not drawn |
| ml_energy | at most 0.65 | 1.22 (array), 0.94 (one row) | tt | energy, code 3; block-row_energy | unmet, pending |
| search_power | at most 1.0 mW | 0.43 mW | tt | pattern | met, schematic |
| le_margin | at least 80 ps | not measured in CI; 338 ps in one nominal run | ss | margin | pending: 20 samples do not fit in CI |
| miss_margin | at least 100 mV | not measured in CI; miss level 0.17 V against thresholds of 0.53 V in one nominal run | ss | margin | pending: 20 samples do not fit in CI |
| model_delay | at most 15 % | model not built | all | | pending |
| logic_bench, logic_reset | 0 | benches not built | | | pending |
| flow_violations, flow_slack_slow, flow_slack_fast | 0 | flow not built | | | pending |
| standby_leakage (stretch) | at most 2 uA | 4.76 uA | ff | leakage, code 7 | unmet |
| ml_peak (stretch) | at most 0.75 V | 0.50 V | ff | array, code 2 | met, schematic |

The nominal margin run is `signoff sim signoff/canmatch.toml margin --corner ss --samples 0`, made before its two ramp searches were moved 2.5 ns apart. Its second ramp search did not run, so only the even rows' thresholds were read, and its figures were taken from its waveforms with the present measurement code.

The whole CI run took 80 minutes of wall time and 471 CPU minutes. Its bench run times, on one thread each, were: pattern 5 runs, 371 minutes in all, the longest 80; margin 20 runs cut at 5 minutes, 72 minutes; energy 21; array 10; leakage 1.3. The last step of that run, the run-time table, stopped on a file beside the bench folders, which made `.ci/run` fail after `SIGNOFF OPEN`. It was mended and checked on that run's folders, and the whole CI was not run again.

## Use

Two commands on a fresh machine of this project's kind, from a clone:

```
make pattern        # builds netlists, the Verilator library and stimuli, then runs the pattern bench at tt
bash .ci/run        # installs what it uses, runs the tests (make test) and the whole sign-off
```

`make test` alone runs the pytest tests of the measurement code.

The project needs these tools where the machine image puts them: ngspice 45 with its `vlnggen` script, xschem, Verilator, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run signoff/canmatch.toml` means the macro is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted by the Makefile into `build/netlist/` |
| `netlist/` | hand-written SPICE levels: `ml_core`, `cam_row`, `replica_row`, `canmatch_analog`, `cal_window`, `cal_logic`, and the baseline row of the energy bench |
| `rtl/` | calibration search in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks of the sign-off benches, and block benches under `benches/blocks/` |
| `canmatch/` | stimulus generation and measurement code, tested in `tests/` |
| `tests/cases/` | writes and searches of the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, block datasheets, design review and design failure notes |
