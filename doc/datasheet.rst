wilrom datasheet
================

wilrom is the read path of a 256-bit mask-programmed trim ROM for SKY130, organised as 16 words of 16 bits. On
every wake it reads the 16 words in order, hands each one to the chip's trim registers with its address, and
then presents a 16-bit signature of what it read. It is meant for a power-gated biosensor chip, so it is built
for a short wake and a small sleep current rather than for speed.

The analog path is subthreshold source-coupled logic (STSCL) biased from one 50 nA master current, so its speed
and its current follow that current. Each bit is a NOR column of 16 cells on a bitline (BL) with its own
reference bitline (RBL), whose device in each row carries half a cell's current. A latched STSCL comparator
decides each bit at the sense edge, and a clocked converter brings it to CMOS levels. A replica of the cell
sets the wordline level, so the cell current tracks the bias. The pattern is programmed by the source
contacts of the cells. The sequencer (``wilrom_seq``) is synthesised to sky130_fd_sc_hd.

Block diagram
-------------

::

    IBIAS ──► bias ──VBN──────────────► tails of every STSCL gate
               │ ├─ISW──► swing_ctrl ──VBP──► loads of every STSCL gate
               │ └─IREP─► wl_level ──VWL──► wl_driver x17 ──WL[15:0], MWL──┐
    EN ──┐                                                                ▼
    CLK ─┤                                                      rom_core: 16 x rom_column
    TEST ┼──► wilrom_seq ──SEL[15:0], MARGIN, ANA_EN, BOOST──►  (cells, reference slice,
    VOTE ┘        ▲                                              precharge, comparator, converter)
                  └────────────── DOUT[15:0] ─────────────────
    wilrom_seq ──► DATA[15:0], ADDR[3:0], COPY[1:0], VALID, SIG[15:0], DONE

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Description
   * - EN
     - input
     - High wakes the macro and starts one read of the 16 words. Low is sleep and resets the sequencer
       asynchronously; nothing else resets it. EN must be low while VDDD comes up. A read starts only at a
       rising edge of EN.
   * - CLK
     - input
     - Read clock, 1 MHz, 50% duty cycle.
   * - TEST
     - input
     - High selects the margin read. It is sampled once during the wake.
   * - VOTE
     - input
     - High selects the voted read of the three copies, and with TEST high the margin read of each copy in turn
       (48 words). It is sampled with TEST. The array of this release holds one copy, so every read reads it.
   * - IBIAS
     - input
     - Master bias, 50 nA sunk into a diode-connected nfet to VSS. It flows in sleep as well.
   * - DATA[15:0]
     - output
     - Word ADDR while VALID is high.
   * - ADDR[3:0]
     - output
     - Index of the word on DATA.
   * - COPY[1:0]
     - output
     - Copy of the word on DATA: 0 in a single read, 3 in a voted read, 0 to 2 in turn in a margin read with
       VOTE high.
   * - VALID
     - output
     - High for one clock cycle per word, words 0 to 15 in order (copy by copy in a margin read with VOTE
       high).
   * - SIG[15:0]
     - output
     - Signature of the 16 words, valid while DONE is high.
   * - DONE
     - output
     - High after word 15 until EN falls. The analog path is off while DONE is high.
   * - VDDA
     - supply
     - Analog path and array.
   * - VDDD
     - supply
     - Sequencer and the standard cells at the analog boundary.
   * - VSS
     - supply
     - Common ground.

Every output is 0 while EN is low. The signature is the CRC-16 with polynomial 0x1021 and initial value 0xFFFF,
each word shifted in most significant bit first, with no final inversion.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDDA, VDDD (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - IBIAS (nA), from a source with 100 Mohm and 2 pF across it
     -
     - 50
     -
   * - CLK frequency (MHz)
     -
     - 1
     -

VDDD is held at the level of VDDA in every bench. The electrical characteristics are given at five corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low
   * - sf_hot
     - sf
     - 1.62
     - 70
     - typical
   * - fs_cold
     - fs
     - 1.98
     - 0
     - typical

Wake and read
-------------

EN drives the analog path directly, so the bias, the swing controller and the wordline level start while the
sequencer is still synchronising EN. The CLK rising edges are counted from the first one after EN rises, which
is edge 1. TEST is sampled and the signature is preset at edge 2.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - CLK edge
     - Event
   * - 1, 2
     - EN passes the two-flop synchroniser. TEST is sampled and SIG is preset to 0xFFFF at edge 2.
   * - 4 to 19
     - Rows 0 to 15 are selected, one per edge. BOOST falls at edge 4.
   * - 6 to 21
     - Words 0 to 15 are captured onto DATA, with ADDR, and VALID is high. Word k is sensed at edge 5 + k.
   * - 22
     - VALID falls, DONE rises and ANA_EN turns the analog path off. SIG holds the signature and DATA holds
       word 15 until EN falls.

::

    edge      1    2    3    4    5    6    7     ... 19   20   21   22
    CLK    ___/--\_/--\_/--\_/--\_/--\_/--\_/--\_ ... /--\_/--\_/--\_/--\_
    EN     _/------------------------------------ ... --------------------
    BOOST  _/----------------\___________________ ... ____________________
    ANA_EN _/------------------------------------ ... ---------------\____
    SEL    __________________X r0 X r1 X r2 X r3  ... Xr15 X______________
    DATA   ____________________________X w0 X w1  ... Xw13 Xw14 Xw15
    ADDR   ____________________________X 0  X 1   ... X 13 X 14 X 15
    VALID  ____________________________/--------- ... ---------------\____
    DONE   ______________________________________ ... _______________/----

BOOST, ANA_EN, SEL and MARGIN are internal to the macro and are shown for reference. At 1 MHz word 0 is on DATA
at most 6 us after EN and word 15 at most 21 us after EN. The whole-circuit benches measure 5.98 us from EN to
word 0 and 20.04 us to word 15 at every corner (rows first_word and last_word). A row is selected at a rising edge, its wordline
settles while CLK is high and the bitlines are precharged, and the bitlines discharge while CLK is low. The
comparator decides at the next rising edge, and the sequencer captures the bit one edge later. EN may fall at
any time. The read then stops and every output returns to 0.

Margin read
-----------

With TEST high at wake, the margin row (MWL) is driven together with every selected row, and RBL then sinks
the row's reference and the margin device together, about three quarters of a cell's current. A programmed
cell that carries less than the trip point reads 0, so a weak cell is flagged by a wrong bit in DATA and by
the signature. The trip point is the cell strength, as a fraction of a nominal cell's current, at which the
margin read's differential just meets three sigmas of the comparator's offset. It comes from the behavioural
model (``doc/model.md``), fed by the block benches at each corner.

At each corner the model takes the comparator's offset sigma of the offset bench at that corner, from 9.06 mV
(ss_cold) to 13.25 mV (ff_hot). It puts the trip point at 0.853 (sf_hot) to 0.869 (ff_hot) of a nominal cell. A
cell drawn at half width, and the bench's cell at w=0.6 um (0.59 to 0.70 of a cell), lie below it at every
corner, and a nominal cell lies above it. The margin bench flagged both weak cells and no nominal bit at every
corner (rows margin_flags_weak and margin_passes_nominal). The model's probability that a margin read flags a
nominal cell somewhere on a part of 128 programmed cells is 10^-3.17 at tt, 10^-3.38 at ff_hot and 10^-4.09 at
sf_hot, but 10^-2.53 (0.29%) at ss_cold and 10^-2.71 (0.20%) at fs_cold, above the budget of 0.1% of parts.
That item is open in ``signoff/pending``. Model bench in the sign-off run of commit c3cb564.

.. figure:: datasheet_margin_trip.png

   Margin read differential against cell strength at the five corners, from the model bench's figures (cell,
   reference and margin device currents and the bitline capacitance at each corner) and the margin_trip
   function of ``model/wilrom_model.py``. Each dashed line is three offset sigmas at its corner, and the dots
   mark the trip points. Model bench in the sign-off run of commit c3cb564.

Electrical characteristics
--------------------------

The table is generated by ``make datasheet`` from one sign-off run, and a row that the run lacks would be taken
from a ``signoff sim`` run of its bench. Each row names the commit of its run. Min and max are taken over the five
corners (or the corners that a row names), typ is the worst value at tt, and a corner without a value is shown
as missing. The status is the sign-off's verdict on the row in that run. A row from a ``signoff sim`` run is
only compared with its limit. The source says whether a figure comes from the model, a schematic, or a whole-circuit bench that
reads the extracted column with the other blocks as schematics (extracted column). The sequencer's rows come
from its RTL in Icarus and from the routed netlist of the OpenROAD flow.

.. include:: datasheet_table.rst

Further figures that no row judges are read from the benches' logs.

.. include:: datasheet_figures.rst

The electrical table comes from the sign-off run (``.ci/run``) on a clean clone of commit c3cb564 with an empty
HOME, which ended SIGNOFF PASS for the column and SIGNOFF OPEN for the read path with only the rows of
``signoff/pending`` open: the voted read's rows, which the single-copy array cannot give, the master bias's
settling at the first wordline of each wake, 2.45% at ff_hot against 1%, and the comparator's offset sigma,
missed at ff_hot (13.25 mV), fs_cold (10.15 mV) and sf_hot (10.11 mV) against 10 mV.

The active current is the whole IP's, with the sequencer as its gate-level netlist of kit cells at transistor
level: 10.75 uA at tt (VDDA 8.72 uA, boundary cells 0.43 uA, sequencer 1.60 uA), against 12 uA, from a read with
no wrong bit and the right signature. Two stretch rows are missed. The active current is above the 6 uA
stretch, and the replica swing at the first sense edges of the wake bench's two full reads ranges from
158.4 mV (ff_hot, the read 2.73 us after the read cut short) to 239.4 mV (ss_cold, the first read) against 180 to 220 mV.

Sleep current
-------------

With EN low the analog path and the array draw 4.32 nA from VDDA at ff_hot (row sleep_current, at most
50 nA). The master bias current still flows in sleep. IBIAS is the bias source's current and not VDDA's, so it
is not counted in the sleep figure and must be added to it in the chip's budget: 50 nA from the source, of
which the bench's 100 Mohm shunt takes 9.0% (sf_hot) to 11.5% (fs_cold) at the voltage of the IBIAS pin (model
bench, cell-current bench at each corner). The design estimate was 5 to 10%. Every mirrored current, the cell
current included, loses the same share, and every figure in this datasheet was taken with the shunt in place.

On VDDD, with CLK running at 1 MHz and EN low, the boundary standard cells and the sequencer (its gate-level
netlist at transistor level, its clock gated) draw 93.0 nA at ff_hot in the same run, of which the sequencer
20.4 nA (sleep bench, ``digital_current_na`` and ``sequencer_current_na``).

Sequencer
---------

``wilrom_seq`` is synthesised, placed and routed on sky130_fd_sc_hd by the OpenROAD flow scripts at a
1 MHz clock, timed at the ss_100C_1v60 and ff_n40C_1v95 library corners with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Flow figure
   * - Worst setup slack
     - 297.35 ns
     - flow.setup_slack_ns
   * - Worst hold slack
     - 0.116 ns
     - flow.hold_slack_ns
   * - Routing violations
     - 0
     - flow.route_violations
   * - Total power at 1 MHz, ff_n40C_1v95
     - 0.822 uW
     - flow.power_uw

The figures come from the flow bench in the sign-off run of commit c3cb564. The power is the flow's estimate
with its default switching activity. The active current row counts the sequencer from the power bench, which
runs its gate-level netlist (yosys with the tt Liberty, without the flow's clock trees) at transistor level:
1.60 uA at tt during a read. The benches that run at every corner keep the sequencer in Icarus.

Layout
------

The drawn block is one bit column (``rom_column``): 16 cells, the reference slice, the precharge, the
comparator and the converter, drawn by ``layout/rom_column.tcl`` from the kit's device generators. BL and RBL
run in metal2 over their drains with a grounded shield between them. The column is DRC clean and matches its
schematic in LVS.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Source
   * - Width
     - 89.65 um
     - bounding box of ``build/layout/rom_column.gds``, read with KLayout's Python (layout script of commit
       4c7b482)
   * - Height
     - 70.25 um
     - same
   * - Area
     - 6298 um2
     - same, and ``rom_column.area_um2`` = 6297.91 in the sign-off run of commit c3cb564
   * - Wiring capacitance, extracted
     - 405.6 fF
     - ``rom_column.wiring_fF`` in the same run

The array of 16 columns, the wordline drivers, the bias, the swing controller, the wordline level and the
sequencer are not drawn, so no area is given for the macro.

.. figure:: rom_column_layout.png

   The drawn column (``layout/rom_column.tcl``), rendered by ``make layout-image``.

Plots
-----

.. figure:: datasheet_differential.png

   Worst bitline differential at the sense edge at each corner, over 32 reads in each bench (two columns, 16
   rows). The sense bench of the read path's configuration and the column bench of the column's each read two
   drawn columns, one with every cell programmed and one with none, with the other columns stood in for by
   their loads; the column bench takes the blocks around the column from the deck. Sign-off run of commit
   c3cb564.

.. figure:: datasheet_sense.png

   BL and RBL of two extracted columns, one with every cell programmed and one with none, through the reads of
   rows 0 and 1 at tt. The pair is precharged while CLK is high and discharges while CLK is low, and the
   comparator decides at the rising edge. The column bench, which writes its waveforms, run as
   ``datasheet_column`` by ``signoff sim signoff/records/datasheet.toml`` at commit f5997c0. Its worst differential at
   tt, 143.24 mV, is the sense bench's in the sign-off run.

.. figure:: datasheet_wake.png

   VDDA current at tt over the wake bench's three wakes of the whole circuit: a full read from EN at 0.97 us,
   a read from EN at 23.97 us that EN cuts short at 30.3 us, and a full read from EN at 33.03 us. The wake bench,
   which writes its waveforms, run as ``datasheet_wake`` by ``signoff sim signoff/records/datasheet.toml`` at
   commit f5997c0, where every word and both signatures read right.

``make datasheet RUN=<build/signoff folder of a run>`` runs the two waveform benches at tt into
``build/datasheet/sim`` and rewrites the generated tables and plots. Further ``signoff sim`` folders are passed
with ``EXTRA``, as ``folder=commit`` words.
