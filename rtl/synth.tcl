# Sequencer synthesis for sky130_fd_sc_hd

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(BUILD_DIR)]} {
    set build [file normalize $::env(BUILD_DIR)]
} else {
    set build [file join $root build]
}
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
                 sky130_fd_sc_hd__tt_025C_1v80.lib]
file mkdir $build

# ABC can hang when TMPDIR is a long path, so keep its scratch files in /tmp.
set ::env(TMPDIR) /tmp

# Keep out cells with extra supply pins, probes, spares and the weak _0 sizes
set dont_use {}
foreach pattern {*lpflow* *probe* *macro_sparecell* *_0} {
    lappend dont_use -dont_use $pattern
}

# Read the cells and the design
read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_slang [file join $root rtl sequencer.sv] [file join $root rtl black_level.sv]

# Synthesise
synth -top sequencer -flatten

# Map to kit cells
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Tie constants and buffer port feedthroughs
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Report and write the gate netlist
tee -o [file join $build sequencer_hd.stat] stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr [file join $build sequencer_hd.v]
select sequencer
write_json -selected [file join $build sequencer_hd.json]
