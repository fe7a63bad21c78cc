# wilrom

wilrom is the read path of a 256-bit mask-programmed trim ROM for a SKY130 wearable biosensor chip. On every
wake it reads 16 words of 16 bits, in order, into the chip's trim registers. The chip power-gates between
measurements, so wake time and sleep current come before speed.

The read path is subthreshold source-coupled logic (STSCL) biased from one 50 nA master current. Weak-inversion
nfet_01v8 pairs switch a mirrored tail current into pfet_01v8 loads whose bulk is tied to the drain, and a
replica swing controller sets their gate so that every gate swings 200 mV. Speed and power follow the bias
current. Each bit is a contact-programmed NOR column with its own half-strength reference bitline, a latched
STSCL comparator and a clocked regenerative converter to CMOS. The wordline high level comes from a replica
of the cell carrying a bias-derived current, so the cell current tracks the bias. A margin read (TEST high)
raises the reference to three quarters of a cell.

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

Figures are from the schematic netlists with estimated wire loads (no layout is extracted yet). Those at tt,
ff_hot, sf_hot and fs_cold come from `signoff run signoff/wilrom.toml` at commit d38cfdf, those at ss_cold from
`signoff sim signoff/wilrom.toml BENCH --corner ss_cold` at commit 6941316, after the boost tail was changed so
that the operating point converges at ss. CI reruns every corner on each landing and writes the same table to
`build/signoff/wilrom/spec/table.md`.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Checkerboard, bits wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| Second pattern, bits wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| Wake to last word (us) | at most 30 | 20.03 | 20.03 | 20.03 | 20.03 | 20.03 |
| EN to first word, later of two EN phases (us) | at most 8 | 5.97 | 5.97 | 5.97 | 5.97 | 5.97 |
| Word 0 bits wrong, both EN phases | 0 | 0 | 0 | 0 | 0 | 0 |
| Active current, VDDA and VDDD (uA) | at most 12 (stretch 6) | 4.51 | 4.24 | 5.16 | 4.15 | 4.93 |
| Sleep current of VDDA, EN low (nA) | at most 50 at ff_hot | | | 2.35 | | |
| Bitline differential at the sense edge, worst bit (mV) | at least 100 | 117 | 104 | 132 | 117 | 121 |
| Margin read, half-width cell flagged | 1 | 1 | 1 | 1 | 1 | 1 |
| Margin read, nominal bits wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| Swing loop phase margin (deg) | at least 45 | 82.3 | 82.4 | 82.6 | 83.0 | 81.6 |
| Replica swing at the first sense edge, worse of two wakes (mV) | stretch 180 to 220 | 234 | 252 | 212 | 239 | 226 |
| Comparator offset sigma, 30 samples (mV) | at most 10 | 7.1 | | | | |

The sense and margin figures at sf_hot come from `signoff sim` at commit afbe4c2, because those benches were
stopped before they finished in the five-corner run. The active row is
specified at tt only, and the other corners are shown for reference. The sequencer's own power, the model,
the sequencer's self-checking bench and the flow are not built yet (`signoff/pending`).

## Set-up and use

The project needs the `signoff` command on the machine, with ngspice, Icarus Verilog and the sky130A PDK under
`$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make read` | Builds the sequencer and the array netlists and runs one wake and read of the checkerboard at tt, printing the 16 words. |
| `make test` | Builds everything, runs the Python tests and `signoff run signoff/wilrom.toml` at every corner. This is what CI runs through `.ci/run`. |

The Python scripts need numpy, scipy, matplotlib and pytest (`requirements.txt`). `.ci/run` installs them in
`build/venv`.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block |
| `rtl/wilrom_seq.sv` | Wake-up read sequencer |
| `tools/write_core.py` | Writes the array level `rom_core` from a pattern file |
| `benches/` | ngspice benches and the script that scores the words read |
| `tests/` | Python tests, and the patterns in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items (`signoff/pending`) |
| `doc/` | Design review, design notes |
