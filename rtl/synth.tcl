# ==============================================================================
# synth.tcl    Maps rf_decoder onto the SG13G2 standard cells
# ==============================================================================

yosys -import

if {$argc != 1} {
    puts stderr "usage: yosys -c rtl/synth.tcl -- NETLIST.v"
    exit 2
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth.tcl: PDK_ROOT is not set"
    exit 2
}

set netlist     [lindex $argv 0]
set source_dir  [file dirname [file normalize [info script]]]
set liberty     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

foreach path [list $liberty $source_dir/rf_decoder.sv] {
    if {![file readable $path]} {
        puts stderr "synth.tcl: cannot read $path"
        exit 2
    }
}

# ------------------------------------------------------------------------------
# Elaborate
# ------------------------------------------------------------------------------

read_slang $source_dir/rf_decoder.sv --top rf_decoder
hierarchy -check -top rf_decoder
synth -flatten -top rf_decoder

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
abc -liberty $liberty
opt_clean -purge

# An output tied straight to an input or another output becomes an assign,
# which has no SPICE form, so give each such connection a buffer.
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

check -assert
select -assert-none t:\$*
select -assert-none t:sg13g2_tiehi t:sg13g2_tielo
stat -liberty $liberty

file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist
