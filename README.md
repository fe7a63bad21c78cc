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

RESULTS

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
