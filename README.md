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
A margin read (TEST high) raises the reference to three quarters of a cell.

The column is drawn by one Magic script from the kit's device generators (`layout/rom_column.tcl`), with
BL and RBL in metal2 over their drains and a grounded shield between them. It is DRC clean in the kit's
KLayout and Magic rules and matches its schematic in netgen. Every whole-circuit bench (reads, wake, sleep,
sense, margin) and the wordline loop bench simulate the extracted column (capacitance only) with the other
blocks as schematics, so first_word and bitline_differential are judged with the extracted column; the column's
own configuration (`signoff/rom_column.toml`) simulates it at every corner as well.

![Column layout](doc/rom_column_layout.png)

```
 IBIAS ──► bias ──VBN──────────────► tails of every STSCL gate
            │ ├─ISW──► swing_ctrl ──VBP──► loads of every STSCL gate
            │ └─IREP─► wl_level ──VWL──► wl_driver x17 ──WL[15:0], MWL──┐
 EN ──┐                                                                ▼
 CLK ─┼──► wilrom_seq ──SEL[15:0], MARGIN, ANA_EN, BOOST──► rom_core: 16 x rom_column
 TEST ┘        ▲                                              (cells, reference slice,
               └────────────── DOUT[15:0] ─────────────────   precharge, comparator, converter)
 wilrom_seq ──► DATA[15:0], ADDR[3:0], VALID, DONE
```

## Results

The figures below come from `.ci/run` on a clean clone of commit bd98d22 with an empty HOME, the first
run of the whole sign-off with the drawn column in place. Every whole-circuit bench, the column bench and the
wordline loop bench simulated the extracted column (capacitance only) in every place, and the other blocks as
schematics, which is why the sign-off labels those figures 'on the schematic'. That run did not pass: the rows
marked missed or not measured are described under the table and in `doc/design_notes.rst`. The whole-circuit
benches have since gone back to the schematic column, and no whole sign-off of that state has run yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Checkerboard read, bits wrong, tt | 0 | 0 | tt | met |
| Second pattern read, bits wrong, tt | 0 | 0 | tt | met |
| All 256 bits correct, checkerboard, every corner | 0 | 16 | sf_hot | missed; ss_cold not measured |
| All 256 bits correct, second pattern, every corner | 0 | 22 | sf_hot | missed; ss_cold not measured |
| Wake to last word (us) | at most 30 | 20.03 | four corners | ss_cold not measured |
| EN to first valid word, later of two EN phases (us) | at most 8 | 5.98 | ss_cold | met |
| Word 0 bits wrong, both EN phases | 0 | 0 | every corner | met |
| Active current at 1.8 V (uA) | at most 12 (stretch 6) | 11.30 | tt | met, stretch missed |
| Sleep current of VDDA, EN low (nA) | at most 50 | 5.01 | ff_hot | met |
| Bitline differential at the sense edge, worst bit (mV) | at least 100 | 128.6 | ss_cold | not measured (ss_cold run void) |
| Column differential, drawn column (mV) | at least 100 | 128.75 | ss_cold | figure met, row open (`signoff/pending`) |
| Comparator offset sigma, 30 samples (mV) | at most 10 | 6.21 | tt | met |
| Margin read flags both weak cells | 1 | 1 | every corner | met |
| Margin read, nominal bits wrong | 0 | 112 | ss_cold | missed (8 to 112 at every corner) |
| Swing loop phase margin, BOOST low and high (deg) | at least 45 | 57.3 | fs_cold | met |
| Wordline boost loop phase margin, 21 states (deg) | at least 45 | 48.0 | ff_hot | met |
| VWL sigma over 30 mismatch samples (mV) | at most 2.5 | 2.495 | tt | met |
| Replica swing at the first sense edge (mV) | stretch 180 to 220 | 412 | ss_cold | stretch missed |

At ss_cold the read and sense runs with the extracted column met ngspice errors of the form 'time reversal in
Icarus Shim VPI', so their figures were voided (the sense figure above is the one that
run printed). The same checkerboard read at ss_cold with the schematic column ran clean, read every bit right
and drew 4.36 uA (`signoff sim ... --schematic`, commit bd98d22). At sf_hot the first words read as copies of the
previous word, while the replica swing at the first sense edge was 391 mV: word 1 of both patterns came out as word 0, word 3 of the second pattern kept one bit of word 2, and its word 4 lost all five of its ones. The active row is specified at tt only.
The model, the sequencer's bench and reset test, the flow and the signature are not built yet (`signoff/pending`).

## Set-up and use

The project needs the `signoff` command on the machine, with ngspice, Icarus Verilog, Magic, netgen, KLayout
and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make read` | Builds the sequencer and the array netlists and runs one wake and read of the checkerboard at tt, printing the 16 words. |
| `make test` | Builds everything, draws the column, runs the Python tests and `signoff run` on `signoff/rom_column.toml` and `signoff/wilrom.toml` at every corner. This is what CI runs through `.ci/run`. |
| `make layout` | Draws the column into `build/layout/rom_column.gds` and fails unless Magic's DRC finds no error. `make layout-image` renders `doc/rom_column_layout.png`. |
| `make wordline-mismatch` | 30 fixed-seed mismatch samples of the wordline level at tt. |
| `make margin-mismatch` | 30 fixed-seed mismatch samples of one column's margin read at tt and ss_cold (record, outside CI). |
| `make crossings` | The swing loop, wordline loop and column benches at the corner crossings that the five corners leave out (record, outside CI). |

The Python scripts need numpy, scipy, matplotlib and pytest (`requirements.txt`). `.ci/run` installs them in
`build/venv`.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block |
| `rtl/wilrom_seq.sv` | Wake-up read sequencer |
| `tools/write_core.py` | Writes the array level `rom_core` from a pattern file |
| `layout/rom_column.tcl` | Magic script that draws the column |
| `tools/render_layout.py` | Renders the layout picture |
| `benches/` | ngspice benches and the script that scores the words read |
| `tests/` | Python tests, the patterns and the planted faults in `tests/cases/` |
| `signoff/` | Sign-off configurations of the read path and the drawn column, the locked limits and the list of open items (`signoff/pending`) |
| `signoff/records/` | Configurations of the records made outside CI (crossings, margin mismatch) |
| `doc/` | Design review, design notes, layout picture |
