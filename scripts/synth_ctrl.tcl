# ============================================================================
# synth_ctrl.tcl   Synthesis of welstep_ctrl to sg13g2_stdcell
# ============================================================================
yosys -import

# ------------------------------------------------------------------ paths ---
# yosys -c passes no arguments, so the output folder comes from BUILD
set build   [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist $build/ctrl/welstep_ctrl.v

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp
file mkdir [file dirname $netlist]

# ------------------------------------------------------------ elaboration ---
read_liberty -lib $liberty
read_slang rtl/welstep_ctrl.sv --top welstep_ctrl
hierarchy -check -top welstep_ctrl
synth -top welstep_ctrl -flatten

# ---------------------------------------------------------------- mapping ---
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge

# -------------------------------------------------------------- clock net ---
# Each clock net gets a buffer. The CLK pin alone would drive 19 loads
# (8 allowed) and pass the tester's slow edge straight to the flip-flops.
setattr -set clkbuf_sink 1 =sg13g2_*/w:CLK
clkbufmap -buf sg13g2_buf_4 X:A
opt_clean -purge

# -------------------------------------------------------------- tie cells ---
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# ----------------------------------------------------------------- checks ---
# Every cell left must come from the Liberty file
check -assert -mapped
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $netlist
