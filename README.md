# wilrom

wilrom is the read path of a 256-bit mask-programmed trim ROM for a SKY130 wearable biosensor chip. On every
wake it reads 16 words of 16 bits, in order, into the chip's trim registers. The chip power-gates between
measurements, so wake time and sleep current come before speed.

The read path is subthreshold source-coupled logic (STSCL) biased from one 50 nA master current. Weak-inversion
nfet_01v8 pairs switch a mirrored tail current into pfet_01v8 loads whose bulk is tied to the drain, and a
replica swing controller sets their gate so that every gate swings 200 mV. Speed and power follow the bias
current. Each bit is a contact-programmed NOR column with its own half-strength reference bitline (one device
per row, the cell's width at 2.2 times its length), a latched STSCL comparator and a clocked regenerative
converter to CMOS. The wordline high level comes from a replica of the cell carrying a bias-derived current,
driven onto the rail by matched source followers with a class-AB push, so the cell current tracks the bias.
Each wordline driver latches its select on a row clock that opens several nanoseconds after CLK rises, so the
row changes only after every column's master has cut its input pair. A margin read (TEST high) raises the
reference to three quarters of a cell. The sequencer counts rows and copies with a 6-bit step counter decoded to SEL, and
its clock, like the read path's, stops while EN is low and after DONE. It also samples VOTE at wake and drives
the copy enables CEN[2:0] and COPY[1:0] for the voted read of three copies and the margin read of each copy in
turn (48 words). The array holds one copy so far, so CEN drives nothing and every read reads that copy.

The column is drawn by one Magic script from the kit's device generators (`layout/rom_column.tcl`), with
BL and RBL in metal2 over their drains and a grounded shield between them. It is DRC clean in the kit's
KLayout and Magic rules and matches its schematic in netgen. Every device column has a dummy at each end.
Every whole-circuit bench (reads, wake, sleep, margin, power), the sense bench and the wordline loop bench
simulate the extracted column (capacitance only) with the other blocks as schematics, so first_word and
bitline_differential are judged with the extracted column. The column's own configuration
(`signoff/rom_column.toml`) lists the drawn column alone and judges its row on the extraction at every corner.
Its column bench takes the schematics of the bias, swing controller, wordline level, row clock, drivers and the
stand-in comparators of the other columns itself, and the sign-off notes that those devices are in no layout.

The active current is the whole IP's. The power bench runs the sequencer as its gate-level netlist of kit
standard cells at transistor level on VDDD, made from `rtl/` by yosys at build time with the tt Liberty
(`tools/seq_gates.tcl`, written as SPICE by `tools/gate_spice.py`). It has the flow's cells and flops but not the
flow's clock trees, its buffer on EN, or tap and fill cells. The benches that run at every corner keep the
sequencer in Icarus through ngspice's d_cosim.

![Column layout](doc/rom_column_layout.png)

```
 IBIAS ──► bias ──VBN──────────────► tails of every STSCL gate
            │ ├─ISW──► swing_ctrl ──VBP──► loads of every STSCL gate
            │ └─IREP─► wl_level ──VWL──► wl_driver x17 ──WL[15:0], MWL──┐
 CLK, ANA_EN ──► row_clock ──ROWCLK──► wl_driver x17                    │
 EN ──┐                                                                ▼
 CLK ─┤                                                      rom_core: 16 x rom_column
 TEST ┼──► wilrom_seq ──SEL[15:0], MARGIN, ANA_EN, BOOST──►  (cells, reference slice,
 VOTE ┘        ▲                                              precharge, comparator, converter)
               └────────────── DOUT[15:0] ─────────────────
 wilrom_seq ──► DATA[15:0], ADDR[3:0], COPY[1:0], VALID, DONE, SIG[15:0]
```

## Results

The figures below come from `.ci/run` on a clean clone of commit c3cb564 with an empty HOME, read from its
report and run folders. It passed the 155 tests, and its last lines were SIGNOFF PASS for the column's
configuration and SIGNOFF OPEN for the read path's, whose open items are all rows of `signoff/pending`: the
five rows of the voted read, which the single-copy array cannot give, rewake_bias_settled and offset_sigma. The
read path's 33 other rows were met, and its seven planted faults and the column's layout fault were each
caught. The run took 114.7 minutes on this eight-thread machine (read path: rows 4992 s, faults 1639 s; the
column's configuration beside the faults: rows 306 s, layout fault 270 s). The commits after it change only
documents.

Every whole-circuit bench (reads, wake, sleep, margin, power), the sense bench and the wordline loop bench
simulated the extracted column (capacitance only) with the other blocks as schematics, which the sign-off
labels 'on the schematic' because those blocks are not drawn. Figures marked extracted come from those runs.
Offset, swing loop and VWL sigma are block benches on schematics, and the model bench compares the model with a
transistor run of the extracted column at each corner and runs the offset bench's 30 samples there for the
model's offset.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Checkerboard read, bits wrong | 0 | 0 | every corner | extracted column | met |
| Second pattern read, bits wrong | 0 | 0 | every corner | extracted column | met |
| Signature of either read, wrong | 0 | 0 | every corner | extracted column | met |
| Wake to last word (us) | at most 30 | 20.042 | sf_hot | extracted column | met |
| EN to first valid word, later of two EN phases (us) | at most 8 | 5.982 | ff_hot | extracted column | met |
| Word 0 bits wrong, both EN phases | 0 | 0 | every corner | extracted column | met |
| Wake bench: two full reads and the read cut short between them, bits and signatures wrong | 0 | 0 | every corner | extracted column | met |
| VBN off its sleep level at each wake's first wordline (%) | at most 1 | 2.45 | ff_hot, first wake | extracted column | open (`signoff/pending`) |
| Active current of the whole IP at 1.8 V, sequencer at transistor level (uA) | at most 12 (stretch 6) | 10.75 | tt | extracted column | met, stretch missed |
| Power bench's read, bits and signature wrong | 0 | 0 | tt | extracted column | met |
| Sleep current of VDDA, EN low (nA) | at most 50 | 4.32 | ff_hot | extracted column | met |
| Bitline differential at the sense edge, worst bit (mV) | at least 100 | 136.87 | ss_cold | extracted column | met |
| Column differential, the column's own configuration (mV) | at least 100 | 136.79 | ss_cold | extracted column | met |
| Margin read flags both weak cells | 1 | 1 | every corner | extracted column | met |
| Margin read, nominal bits wrong | 0 | 0 | every corner | extracted column | met |
| Voted read of three copies (five rows) | | | | | open (`signoff/pending`): the array holds one copy |
| Swing loop phase margin, BOOST low and high (deg) | at least 45 | 49.79 | fs_cold | schematic | met |
| Wordline boost loop phase margin, every state (deg) | at least 45 | 51.10 | ff_hot | extracted column | met |
| Comparator offset sigma, 30 samples, bitlines precharged and floating (mV) | at most 10 | 13.25 | ff_hot | schematic | missed at ff_hot (13.25), fs_cold (10.15) and sf_hot (10.11), met at tt (9.98) and ss_cold (9.06), open (`signoff/pending`) |
| VWL sigma over 30 mismatch samples (mV) | at most 1.9 (2.5 in the plan) | 1.36 | tt | schematic | met |
| Model against transistors, differential error (%) | at most 15 | 5.45 | ff_hot | model against extracted column | met |
| Model's offset sigma against the offset bench's at the same corner (%) | at most 1 | 0 | every corner | model | met |
| Model bit-error rate, log10 (.noise estimate) | at most -12 (stretch) | -3451 | ff_hot | model | met |
| Sequencer testbench failures | 0 | 0 | Icarus | logic | met |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | logic | met |
| Sequencer with EN low from time zero: unknown output bits, outputs not 0 in sleep, read errors | 0 | 0 | Icarus | logic | met |
| Sequencer setup slack, slow and fast, 5% derate (ns) | at least 0 | 297.35 | flow | layout of the sequencer | met |
| Sequencer hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.1157 | flow | layout of the sequencer | met |
| Sequencer routing violations | 0 | 0 | flow | layout of the sequencer | met |

The whole IP's 10.75 uA at tt is VDDA 8.72 uA, the boundary cells 0.43 uA and the sequencer 1.60 uA. The
replica swing at the first sense edge of the wake bench's two full reads, a stretch row, ranged from 158.4 to
239.4 mV against 180 to 220 mV. The comparator's offset is measured with the bitlines precharged and floating
as in a read, and the row is missed where the table says, against 6.76 mV at tt from the earlier bench that
held both inputs at VDD - 0.2 V (`signoff/pending`, offset_sigma and offset_sigma_margin). The model takes the
offset bench's sigma at each corner. Its estimate of margin reads that flag a nominal cell is above the budget
of 0.1% of parts at ss_cold (0.29%) and fs_cold (0.20%) (`signoff/pending`). The datasheet (`doc/datasheet.rst`) gives every row at
every corner from the same run.

## Set-up and use

The project needs the `signoff` command on the machine, with ngspice, Icarus Verilog, Magic, netgen, KLayout,
Yosys, OpenROAD, the OpenROAD flow scripts under `$FLOW_HOME` and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make read` | Builds the sequencer and the array netlists and runs one wake and read of the checkerboard at tt, printing the 16 words. |
| `make test` | Builds everything, draws the column, runs the Python tests and `signoff run` on `signoff/wilrom.toml` and `signoff/rom_column.toml` at every corner (`tools/run_signoff.sh`: the column's starts once the read path's rows are judged, beside its planted faults), and prints both outputs, kept in `build/signoff/NAME.log`, once both have ended. This is what CI runs through `.ci/run`. |
| `make layout` | Draws the column into `build/layout/rom_column.gds` and fails unless Magic's DRC finds no error. `make layout-image` renders `doc/rom_column_layout.png`. |
| `logic/run.sh` | Compiles the sequencer with its self-checking testbench, its reset test and its start-low case in Icarus (into `$SIGNOFF_DIR`, else `build/logic`), runs them and prints `failures = N`, `unknown_outputs = N` and the start-low case's unknown output bits, checks with an output not 0 in sleep and read errors. It fails when a compile or a run fails or a figure is missing. |
| `make wordline-mismatch` | 30 fixed-seed mismatch samples of the wordline level at tt. |
| `make margin-mismatch` | 30 fixed-seed mismatch samples of one column's margin read at tt and ss_cold (record, outside CI). |
| `flow/run.sh` | Runs the sequencer through the OpenROAD flow scripts under `$FLOW_HOME` (sky130hd, slow and fast corners, two threads) into `$SIGNOFF_DIR` or `build/flow`, and prints the worst setup and hold slack, the routing violations, the derate and the total power at the fast corner. |
| `make datasheet RUN=build/signoff` | Runs the two waveform benches of `signoff/records/datasheet.toml` at tt and writes the electrical table, the further figures and the plots of `doc/datasheet.rst` from the run folder RUN (`tools/datasheet.py`). |
| `make crossings` | The swing loop, wordline loop and column benches at the corner crossings that the five corners leave out (record, outside CI). |

The Python scripts need numpy, scipy, matplotlib and pytest (`requirements.txt`). `.ci/run` installs them in
`build/venv`. The flow scripts' own helpers run on the system's `/usr/bin/python3`, which must have PyYAML.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block |
| `rtl/wilrom_seq.sv` | Wake-up read sequencer |
| `logic/` | Icarus testbench, reset test and start-low case of the sequencer (EN low from time zero by a declared initial value, then a read), and their runner |
| `tools/write_core.py` | Writes the array level `rom_core` from a pattern file |
| `layout/rom_column.tcl` | Magic script that draws the column |
| `flow/` | Flow configuration, SDC, hooks, runner and figure extraction of the sequencer |
| `tools/render_layout.py` | Renders the layout picture |
| `benches/` | ngspice benches and the script that scores the words read |
| `model/` | Behavioural model of the read, its block benches and the model bench's runner (`doc/model.md`) |
| `tests/` | Python tests, the patterns and the planted faults in `tests/cases/` |
| `signoff/` | Sign-off configurations of the read path and the drawn column, the locked limits and the list of open items (`signoff/pending`) |
| `signoff/records/` | Configurations of the records made outside CI (crossings, margin mismatch, datasheet waveforms) |
| `doc/` | Datasheet with its generated table and plots, design review, design notes, layout picture |
