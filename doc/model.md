# Behavioural model

The model predicts the read from a few block figures at one corner, and the model bench checks it against a
transistor run of the drawn column at the same corner. Its equations are in `model/wilrom_model.py` and its
runner is `model/run_model.py`, which signoff starts as the command bench `model` once for each corner.

## Equations

A programmed cell discharges BL at I_cell while RBL falls at I_ref, so at the sense edge

    dV(1) = (I_cell - I_ref) t_eval / C_BL

and an unprogrammed cell leaves BL standing while RBL falls, so

    dV(0) = I_ref t_eval / C_RBL

The bit-error rate is the Gaussian tail of the smaller of the two after three offset sigmas,

    BER = Q((dV - 3 sigma_offset) / sigma_noise)

and is printed as its base-10 logarithm, taken through `log_ndtr` so that a far tail stays finite. It is an
estimate, because ngspice has no periodic noise analysis: sigma_noise is the comparator's noise in its tracking
state from a plain .noise, integrated over 1 Hz to 10 GHz at the master's outputs and divided by the master's
low-frequency gain. The output pole of the master limits the band, and the lower limit hardly matters
(0.703 mV from 1 Hz, 0.698 mV from 10 kHz at tt).

In a margin read RBL sinks the row's reference and the margin device together, about 0.75 I_cell. The margin
trip point is the cell strength, as a fraction of a nominal cell's current, whose margin differential just meets
three offset sigmas:

    margin_trip = (I_ref + I_margin + 3 sigma_offset C_BL / t_eval) / I_cell

A nominal cell is flagged when its margin differential, spread by the cell, reference and margin device
mismatch, the wordline level's mismatch (which scales every current on the die together), the comparator's
offset and its noise, falls below zero. The probability for a part with 128 programmed cells is the union bound,
128 times that of one cell, which holds whatever the correlation between the cells.

## Parameters

| Parameter | Value | Source |
|---|---|---|
| I_cell, I_ref, I_margin | at the corner | `model/cell_current.sp`: one device of each at the wordline level of the schematic `bias`, `wl_level` and `wl_driver`, drains 0.2 V below VDDA |
| Device mismatch sigmas | at the corner | `model/cell_mismatch.sp`: 100 devices of each in one operating point with the kit's mismatch on, the header's fixed seed |
| C_BL, C_RBL | at the corner | `model/bitline_cap.sp`: the drawn column from `$SIGNOFF_NETLIST`, admittance of each line by .ac at 1 MHz at the evaluation bias |
| sigma_noise | at the corner | `model/comparator_noise.sp`: schematic comparator, tracking |
| t_eval | 490 ns | CLK falls 500 to 505 ns into the cycle, the precharge lets go a few ns later, and the pair is read at 998 ns |
| sigma_offset | at the corner | `benches/offset.sp`, the offset row's bench, run by the model bench as the sign-off runs the row's 30 samples: the kit's mismatch on, seeds 1 to 30, sigma with n - 1, so it is the offset row's figure at that corner |
| sigma(VWL) | 2.5 mV | the plan's budget; the wordline_level_sigma row holds the design to 1.9 mV |

C_BL is taken by the .ac and not from the netlist's capacitors alone. The extracted capacitors on `bl` add up
to 14.0 fF, which leaves out the junctions and gates of the devices on the line (16 cell drains, the precharge
and clamp drains and the comparator's input), and the .ac gives 31.2 fF at tt. The bench prints both. The .ac
value holds within 1% from 10 kHz to 1 MHz.

## Agreement with the column

The runner reads the drawn column with `benches/column.sp`, which reads a 1 and a 0 in every row. The model's
currents are those of a settled bias, so its dV(1) is compared with the column's smallest 1 over the rows and its
dV(0) with the column's smallest 0. The worse of the two errors is `differential_error_pct`. The first rows of
the column are read while IBIAS and the wordline level still settle from wake (VBN 8.8 mV and VWL 16.7 mV above
their later values at tt) and come out up to 27% larger than the settled rows. The bench prints that error too,
as `every_row_error_pct`, but no row judges it.

## Offset at each corner

The offset bench's samples run four at a time beside the column bench, each one ngspice on one thread in a
folder of its own, and take 11 to 14 CPU minutes at a corner. The row model_offset_at_corner fails when the
model takes another offset than the bench's at that corner.

| Corner | sigma_offset (mV) | ber_log10 | margin_trip | nominal_flag_log10 |
|---|---|---|---|---|
| tt | 9.975 | -6078.8 | 0.860 | -3.17 |
| ss_cold | 9.062 | -6974.6 | 0.868 | -2.53 |
| ff_hot | 13.251 | -3451.3 | 0.869 | -3.38 |
| sf_hot | 10.107 | -4908.4 | 0.853 | -4.09 |
| fs_cold | 10.150 | -6904.0 | 0.863 | -2.71 |

`signoff sim` of the model bench at the five corners, commit 7eee227; the sign-off run of commit c3cb564 gave
the same figures. The false-flag probability misses the budget of 0.1% of parts at ss_cold and fs_cold
(`signoff/pending`, margin_nominal_flags).

## Figures

Every figure is printed under a comment line that says whether it comes from the model, the schematic or the
extracted layout.

| Figure | Unit | Meaning |
|---|---|---|
| `differential_error_pct` | % | model against the column, row model_agreement |
| `ber_log10` | | log10 of the bit-error rate estimate, row model_bit_error_rate |
| `model_one_mv`, `model_zero_mv` | mV | dV(1) and dV(0) of the model |
| `column_one_mv`, `column_zero_mv` | mV | the column's smallest 1 and 0 over the rows |
| `margin_trip` | fraction | cell strength at which a margin read meets the threshold |
| `nominal_flag_log10` | | log10 of the probability that a margin read flags a nominal cell on a part |
| `cell_na`, `reference_na`, `margin_na` | nA | device currents |
| `cell_sigma_pct`, `reference_sigma_pct`, `margin_sigma_pct` | % | device current sigma over mean |
| `bitline_ff`, `reference_bitline_ff`, `bitline_wiring_ff` | fF | C_BL, C_RBL and the capacitors on `bl` alone |
| `noise_uv` | uV | sigma_noise |
| `offset_bench_mv` | mV | sigma of the offset bench's 30 samples at the corner |
| `offset_mv` | mV | sigma_offset, the offset that the model takes |
| `offset_error_pct` | % | the two against each other, row model_offset_at_corner (at most 1%) |

A block bench that fails, or a figure that is missing or not a number, stops the runner with a non-zero exit.
The planted fault `tests/cases/reference_at_cell_length.patch` draws the model's reference device at the cell's
length, and the row model_agreement catches it.
