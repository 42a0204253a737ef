# Yosys synthesis of tousar_sar to sky130_fd_sc_hd (run with yosys -c)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/logic/tousar_sar.v

# Low-power and probe cells have other supply pins and no place here. Magic's full
# rules find licon.8a errors in the kit's a2111oi_0 layout, which the macro would carry.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdlybuf* -dont_use *dlygate* -dont_use *a2111oi*}

read_liberty -lib $liberty
read_slang rtl/tousar_sar.sv
hierarchy -check -top tousar_sar

synth -top tousar_sar -flatten
eval dfflibmap -liberty $liberty $dont_use
eval abc -liberty $liberty $dont_use
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
check -assert

# Name each cell after the net it drives, so registers keep their RTL names
yosys rename -wire

tee -o build/logic/tousar_sar.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
