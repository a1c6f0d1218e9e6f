# canmatch

canmatch is a 16-word by 16-bit binary CAM hard macro for IHP SG13G2, the fully associative tag store of a small TLB. A search returns 16 latched match bits, a hit flag and the lowest matching word address. Every match line rests at ground and is charged through a gated PMOS fed by three binary-weighted segments. A matching row trips its own sense device and switches its gated PMOS off, a missing row is held low by its cell pull-downs, and a replica row that always matches cuts every other row and opens the match latches. The segment code is chosen after reset by a calibration search through a transistor timing window, so the charge current tracks process, supply and temperature.

The macro runs on one supply of 1.08 to 1.32 V from -40 to 105 C. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 key[15:0] --> sl_driver x16 --> sl/slb --------------------+--------------------+
                    ^                                       |                    |
 se ------> search_ctrl --> se_i, en, en_b, code_b[2:0] --> | 16 x cam_row       | replica_row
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

RESULTS_TABLE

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
