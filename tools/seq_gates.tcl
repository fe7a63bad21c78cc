yosys -import

# the sequencer as kit standard cells, for the benches that simulate it at transistor level. It differs from the
# flow's final netlist in its clock trees (one buffer on each gated clock here, where the flow puts a clkbuf_4
# root and two or four clkbuf_4 leaves), in the buffers and sizes that the flow's repair adds (a buf_12 on EN and
# one buf_2, no hold buffers at 1 MHz) and in the flow's tap and fill cells, which carry no signal. Its logic is
# mapped here by abc at the typical corner alone

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set avoid {-dont_use *lpflow* -dont_use *probe*}
set out build/seq

read_liberty -lib $liberty
read_slang rtl/wilrom_seq.sv
synth -top wilrom_seq -flatten

# flops and the clock gate's latch, then logic, at the typical corner
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# one clock buffer on each gated clock, as the flow's tree puts them, keeps the edges at the flops near 100 ps
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A w:gated_clk
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A w:capture_clk

# the SPICE subcircuit has no assign statement, so constants get tie cells and ports that drive ports get buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

tee -q -o $out/wilrom_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/wilrom_seq.v
