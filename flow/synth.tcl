yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources {rtl/gray_counter.sv rtl/capture.sv rtl/trim_search.sv rtl/sequencer.sv rtl/channel_logic.sv}
file mkdir build/logic

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS {*}$sources --top channel_logic
hierarchy -check -top channel_logic

# GENERIC SYNTHESIS
synth -flatten -top channel_logic
setundef -zero

# MAPPING
# Isolation and probe cells are for other power domains and probing, as in the kit's own flow.
set avoid {-dont_use *lpflow* -dont_use *probe*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# REPORT AND NETLIST
tee -o build/logic/channel_logic.stat stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec build/logic/channel_logic.v
