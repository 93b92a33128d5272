# Counter synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Keep the power-gating and probe cells out because they assume extra supplies or
# isolation control that this block does not have.
set avoid {-dont_use *lpflow* -dont_use *probe*}

# read cells and design
read_liberty -lib $liberty
read_slang logic/counter.sv
hierarchy -check -top counter
synth -top counter -flatten

# map flip-flops and logic
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid

# buffer the clock
# A 1 ns clock edge straight into the flip-flops races their hold time, so their
# clock pins are driven through one buffer, as a clock tree would drive them.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A

# map tie-offs and clean up
flatten
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Buffer ports that alias another net to keep assign statements out of the
# netlist, because the SPICE writer rejects them.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# report area
check -assert
stat -liberty $liberty

# write flat gate netlist
file mkdir build
write_verilog -noattr -noexpr -nohex -nodec build/counter_syn.v
