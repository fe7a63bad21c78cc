Design review
=============

The architecture was reviewed against the specification before design work started, by reviewers who had no
part in it and who worked concrete cases by hand. A second reading of the plan added two cases on verification
(rows 10 and 11), and a review of the first read path, with its netlists, benches and waveforms, added rows 12 to
17. A review of the signed-off read path added rows 18 to 25, and a review of the vote and the power plan rows 26 and 27. Each finding is listed with the case that failed, its effect, the fix taken and the run that
now covers it. Rows, benches and figures are those of ``signoff/wilrom.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A wordline level taken from a diode replica alone charges a 0.2 to 0.3 pF row in about 640 ns, past the
       precharge half. At ss_cold the wordline is still 83 mV low when evaluation starts and the differential
       falls to about 98 mV.
     - Blocks bitline_differential
     - ``wl_level`` drives the rail from source followers matched to a diode-connected follower replica that
       sits on the replica cells, with a class-AB boost that mirrors the followers' current onto the rail. A
       fresh row settles within 1% in at most 270 ns at every corner in the block benches, and the cell
       current still tracks the bias. The wordline charge is in the current budget.
     - ``sense`` bench at every corner (row bitline_differential), with the rail level printed as
       ``wordline_mv``. The boost's loop is broken between its sense diode and its push mirror by the
       ``wordline_loop`` bench at every corner (row wordline_loop_stability).
   * - 2
     - The offset budget counted the input pair only. In weak inversion the pfet loads refer to the input
       nearly one to one, so small loads give 7 to 12 mV of offset sigma.
     - Blocks offset_sigma
     - Master loads of 6 um2, an input pair of 2 um2 and a latch pair of 1 um2 (divided by the gate gain of
       about 2.5) gave about 5.7 mV by the same sum. The loads' extra capacitance on VBP is covered by BOOST.
       Once the column was drawn the master needed twice the current at half the load resistance to turn
       within a half cycle (design notes, 'Master latch too slow for its drawn nodes'): its loads are now
       w=1 l=3 (3 um2), and the offset bench gave 6.88 mV of sigma at tt. Switches that cut the input pair from
       the master's outputs while it holds (design notes, 'Master pulled through its input pair while it
       holds') came with other draws and 9.49 mV. Loads of 5.9 um2 gave 6.01 mV, but slowed VBP's wake and
       the master so that the ss_cold reads lost bits, and were not kept.
     - ``offset`` bench, 30 fixed-seed mismatch samples (row offset_sigma).
   * - 3
     - Cells of 2 um2 have 8 to 9.5% current sigma. A margin read leaves a nominal cell 0.25 I_cell of margin,
       so 2 to 34% of parts with 128 programmed cells would flag a good cell. The margin rows run without
       mismatch and cannot see it.
     - Costs test yield
     - Cells are 6 um2 (w=1, l=6). The model carries cell and reference mismatch from a fixed-seed mismatch
       run of its cell-current bench and prints the probability that a margin read flags a nominal cell on a
       part with 128 programmed cells. It stays above the 0.1% budget at ss_cold and fs_cold
       (``signoff/pending``).
     - ``model`` bench at every corner (figure ``nominal_flag_log10``), and ``make margin-mismatch``, 30
       fixed-seed samples of a column's margin read at tt and ss_cold, recorded in the design notes.
   * - 4
     - A plain inverter fed by a 25 nA node dwells about 130 ns near mid-rail, about 2 pC an edge, so the
       checkerboard, on which all 16 bits toggle every word, would draw about 30 uA.
     - Blocks active_current
     - ``stscl_to_cmos`` is a clocked regenerative latch followed by a set-reset latch, so its output never
       dwells near mid-rail.
     - ``read_checkerboard`` at tt (row active_current).
   * - 5
     - Boundary standard cells on the analog supply leak 0.4 to 1.3 nA each at ff_hot, 14 to 44 nA for 35 of
       them, before any analog leakage.
     - Blocks sleep_current
     - They sit on VDDD with the sequencer. The sleep row measures VDDA, and switches in the macro use L of
       0.5 um or more.
     - ``sleep`` bench at ff_hot (row sleep_current), with the VDDD current printed as
       ``boundary_current_na``.
   * - 6
     - VSW = ISW x R follows res_high_po over its corners and temperature, about 225 mV at ss_cold and
       175 mV at ff_hot, so the 180 to 220 mV stretch row cannot pass at both.
     - Costs margin, stretch row
     - Budgets use 175 to 225 mV. The stretch row stays and is expected to miss at those corners. The read
       rows at ff_hot show that the lowest swing still switches every gate.
     - ``wake`` bench, ``swing_mv`` at every corner (stretch row swing_level), and the read rows at ff_hot.
   * - 7
     - With ISW equal to the 25 nA tail, R is 8 Mohm and its own capacitance gives a time constant of 1.2 to
       1.7 us, so VSW reaches 2% only after about 4.5 us, past the first sense edge.
     - Blocks first_word at ss_cold
     - ISW is 50 nA, so R is about 4 Mohm. BOOST slews VBP from its sleep level during the wait cycles.
     - ``wake`` bench with EN just before a CLK edge (rows first_word, first_word_correct, swing_level).
   * - 8
     - The bench's 100 Mohm across IBIAS takes 5 to 10% of the 50 nA at the IBIAS voltage, and every mirrored
       current, the cell current included, loses the same share.
     - Costs margin
     - Counted in the differential budget. Every bench keeps the real source impedance.
     - Every whole-circuit bench, through ``benches/whole_circuit.inc``.
   * - 9
     - The active estimate left out the wordline charge from VWL and the follower's bias.
     - Costs margin
     - Both are in the itemised active budget.
     - ``read_checkerboard`` at tt (row active_current).
   * - 10
     - With EN just after a CLK edge the analog path gets almost 1 us more settling than with EN just before
       one. A wake bench that compares no data would pass while word 0 loads wrong trim on some wakes.
     - Blocks the first word's data
     - Both read benches start with EN 30 ns before a CLK rising edge. The ``wake`` bench wakes twice, once in
       each phase, and scores word 0 of both wakes against the pattern.
     - ``wake`` bench, figure ``word0_errors`` (own row first_word_correct) and ``first_word_us``.
   * - 11
     - The 100 mV differential and the 8 us first word are required with the extracted column, but the
       ``sense`` and ``wake`` benches could run on the schematic column with estimated wire loads, which may
       be optimistic by enough to hide a miss.
     - Blocks bitline_differential and first_word
     - Once ``rom_column`` has its layout key, the sign-off substitutes the extracted netlist in every bench
       and labels the figures as extracted. ``rom_column`` is drawn, and every whole-circuit bench, the
       sense bench and the wordline loop bench read its extracted netlist.
     - ``sense`` and ``wake`` at every corner on the extracted column (rows bitline_differential and
       first_word), and ``column`` in the column's own configuration (row column_differential).
   * - 12
     - Measured at tt (sense bench): a programmed cell's differential fell from 174 mV at row 0 to 117 mV at
       row 15 while an unprogrammed one stayed at 183 to 188 mV. RBL fell at about 0.59 of a cell's rate,
       because each deselected two-cell reference stack kept its middle node near -0.34 V, which turned its
       upper device on from RBL. At ss_cold only 104 mV was left.
     - Blocks bitline_differential once extracted, moves the margin trip
     - One reference device per row with its source on vss (w=1, l=13.2) and one margin device (w=0.74, l=20), so no node floats. The two polarities stay within 6.2% of each other in every row.
     - ``column`` bench at every corner, on the drawn column in the configuration of the column (row column_differential), and ``sense`` at every corner (row bitline_differential).
   * - 13
     - Measured: the swing loop with BOOST high had 12.5 deg of phase margin at tt, 18.9 deg at ss_cold and
       8.9 deg at ff_hot, while the swing_loop bench tied the BOOST port low and reported 82 deg. The loop runs
       boosted for the first microseconds of every wake.
     - Blocks swing_loop_stability
     - The boost current feeds a pair of its own in strong inversion, and the replica is eight gates in parallel. The bench drives BOOST and prints the phase margin in both states.
     - ``swing_loop`` at every corner, BOOST low and high (row swing_loop_stability), and the planted fault boost_on_main_pair.
   * - 14
     - Measured at tt: the margin bench with TEST held low still printed weak_flagged = 1 and
       nominal_errors = 0, because the half-width cell already read wrong against a reference at 0.59 of a
       cell. The margin rows could not catch a dead margin row.
     - Blocks margin_flags_weak as a test
     - The margin netlist keeps the half-width cell and adds a w=0.6 cell (word 13, bit 12) that reads 1 in a normal read. weak_flagged is 1 only when both are flagged.
     - ``margin`` bench at every corner (rows margin_flags_weak and margin_passes_nominal). With the margin row dead the bench misses margin_flags_weak (scratch copy at tt).
   * - 15
     - Worked by hand: VWL = V(replica) + VGS(replica follower) - VGS(drive followers). With w=0.42 l=1
       followers sigma(VWL) is about 7 to 9 mV, which moves every cell and reference current on a die by 20 to
       25% per sigma.
     - Costs margin on real parts
     - Followers of w=3 l=7.5 and IREP units of w=2 l=8, with a cascode that keeps their drains off the sense node. sigma(VWL) is 2.495 mV at tt over 30 samples.
     - ``wordline_level`` bench, 30 fixed-seed samples at tt (own row wordline_level_sigma), ``make wordline-mismatch``, and the planted fault small_followers.
   * - 16
     - Worked by hand: BL and RBL side by side in metal1 over about 150 um couple by about 10 fF, which
       divides the differential by 1 + 2 C_c / C_BL, about a third lost with C_BL near 30 fF.
     - Blocks bitline_differential once extracted
     - BL and RBL run in metal2 over their drains with a grounded shield between them and grounded lines at the column's edges. The extracted coupling is 0.75 fF, a loss of 5%.
     - ``column`` bench on the extracted column (row column_differential), and every whole-circuit bench with the drawn column in place.
   * - 17
     - Worked by hand from row 12: with the reference at 0.59 of a cell and the quarter stack added, the margin
       trip sits near 0.85 of a cell. A nominal cell keeps about 37 mV at ss_cold against about 16 mV of per-bit
       sigma, so most parts with 128 programmed cells would flag a good one.
     - Costs test yield
     - Follows from row 12, whose fix puts the reference back at half a cell.
     - ``make margin-mismatch``, 30 fixed-seed samples of a column's margin read at tt and ss_cold. Its records are in the design notes: 6 of 60 samples flagged nominal cells until the master's input pair was cut from its outputs while it holds, 1 of 60 after (commit 19fd83e, ``signoff/pending``).
   * - 18
     - Measured: the flow's netlist of the first sequencer (280 cells for 61 flops, 74 delay buffers, 9
       clkbuf_16) drew 3.28 uA during a read and 2.44 uA with EN low at tt, at transistor level, while the
       active row's bench ran the sequencer in Icarus. The whole IP drew about 15 uA against 12 uA.
     - Blocks active_current
     - 40 flops and 2 latches: a step counter decoded to SEL, ADDR and VALID, two clock gates (EN and DONE,
       and the 16 capture edges), no port buffers and a clock tree on the gated clocks only. The power bench
       runs the sequencer as its gate-level netlist of kit cells at transistor level. The read path's clock
       passes a kit and2 gated by ANA_EN.
     - ``power`` at tt (rows active_current, power_read_correct, power_signature), ``sleep`` at ff_hot
       (``digital_current_na`` printed), ``flow`` and ``logic``.
   * - 19
     - Measured by the extraction: about 225 fF a column of wiring on nets switched at full swing every
       cycle, 6.5 uA of the 11.69 uA at 16 columns.
     - Blocks the stretch row, and with row 18 the binding one
     - Placement and track order brought it to 129.6 fF a column, above the 60 fF limit
       (``signoff/pending``, column_switched_wiring). The checkerboard read at tt fell from 11.70 to 9.09 uA
       with the first of the two layout rounds.
     - ``power`` at tt (rows active_current, active_current_stretch).
   * - 20
     - Simulated at sf_hot: EN falling in the middle of a read kicked VBN 47 mV low, still 31 mV low 2.7 us
       later, and the second wake's swing fell from 193 to 164 mV. The wake bench scored word 0 only.
     - Costs margin in a state no row covered
     - A charge-balance device and 10 pF of MIM capacitance on VBN in ``bias``. The wake bench reads in full,
       is cut short by EN, and reads in full again 2.73 us later. The drawn column's 5.2 fF a column from EN
       to VBN still leaves 1.74% at the first wake at tt, and 0.54% at the read cut short and at the re-wake
       (sign-off run of commit 05be4e8, ``signoff/pending``).
     - ``wake`` at every corner (rows rewake_all_bits, rewake_signature, rewake_bias_settled, first_word,
       first_word_correct; ``swing_last_mv`` printed).
   * - 21
     - Read from the column bench's waveforms: the falling wordline took 66 to 80 mV from a 1's differential
       within 30 ns of the sense edge, while the benches moved SEL about 4 ns after CLK.
     - Blocks bitline_differential on silicon
     - Each driver latches SEL on a row clock that opens 6.9 to 14.3 ns after CLK, after every master has cut
       its input pair. The column and sense benches launch SEL at the CLK edge from a kit multiplexer and read
       the differential at each column's cut. With the latch opened at the edge the column read 97.8 mV.
     - ``column`` and ``sense`` at every corner (rows column_differential, bitline_differential), and
       ``power`` with the sequencer's own flops.
   * - 22
     - Read from the layout script: the margin device's row left cell row 0 with an empty row beside it,
       and the reference devices had no dummy at either end.
     - Costs margin and yield on the end rows
     - A dummy of its own size at both ends of the cell, reference and margin columns, the margin device above
       the reference column's top dummy.
     - LVS of the drawn column, ``tests/test_rom_column.py``, ``column`` at every corner.
   * - 23
     - Measured: the column's configuration listed the undrawn blocks, so its row was held open as a tool
       item.
     - The open item's reason did not hold
     - The configuration lists the drawn column alone, and the column bench includes the other schematics.
     - ``signoff run signoff/rom_column.toml`` (row column_differential on the extraction).
   * - 24
     - Worked from the run times: a transistor-level sequencer in every whole-circuit bench would take the
       sign-off to about 200 minutes.
     - Blocks every landing
     - Only the power bench, at tt, runs the sequencer at transistor level, with KLU and a charge tolerance of
       1e-15. The whole-circuit benches run with a 10 ns step limit, and the sense bench reads one column.
       Every whole-circuit, column, offset, sleep and wordline-loop deck runs with KLU, the column, offset and
       sleep decks with a 10 ns step limit, and the wake bench in 32.6 us (design notes, Sign-off time).
     - The clean-clone ``.ci/run`` time, recorded in the design notes.
   * - 25
     - Worked from the Liberty: a flop costs about 47 fJ a cycle on its clock, and the budget left out the
       device capacitance of the switched nets and undercounted wl_level and the bias.
     - Costs margin to active_current
     - Fewest flops and gated clocks, as in row 18. The stretch row is not expected from this design.
     - ``power`` at tt.
   * - 26
     - Worked from the rows: the offset sigma (9.49 mV) and sigma(VWL) (2.495 mV), each from 30 samples, passed
       inside their own sampling error. The 90% bounds on the true sigma reach 12.1 and 3.19 mV, so another
       seed would fail either row about a third to a half of the time.
     - A row that shows less than it seems
     - Design to at most 7.7 mV and 1.9 mV from 30 samples. The master diode in nine stacked units took sigma(VWL)
       from 2.01 to 1.36 mV, and the row wordline_level_sigma is held at 1.9 mV. The offset misses 7.7 mV
       (``signoff/pending``, offset_sigma_margin).
     - ``offset`` and ``wordline_level`` (rows offset_sigma, wordline_level_sigma).
   * - 27
     - Read and worked by hand: the offset bench held both inputs at VDD - 0.2 V through 1 kohm, while in the
       column both bitlines start each evaluation above VDDA once the precharge lets go.
     - The offset row was measured at a common mode the column never has
     - The offset bench precharges the comparator's inputs as the column does and lets them float on 34 fF,
       discharged by currents whose difference steps from cycle to cycle (design notes, Offset bench at the
       read's common mode). Its sigma is 9.98 mV at tt against 6.76 mV from the old bench.
     - ``offset`` (row offset_sigma).
   * - 28
     - Icarus: EN declared low from time zero makes no event, so the reset edge of sleep = ~EN was lost and no
       word was read.
     - Blocks sequencer_reset
     - sleep from an always_comb, run at time zero.
     - ``logic``, rows sequencer_start_low_*.
   * - 29
     - The model took tt's 9.98 mV offset at every corner; ff_hot's is 13.25 mV.
     - Understates margin_nominal_flags
     - The model bench runs the offset bench's 30 seeds at its corner.
     - ``model``, row model_offset_at_corner.
   * - 30
     - Read in the RTL: only EN low resets the sequencer, so flops powered up with EN high hold any state.
     - Wrong trim where EN comes from an always-on domain
     - Datasheet, EN pin: low while VDDD comes up.
     - None; a document.
