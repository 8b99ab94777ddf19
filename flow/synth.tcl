# ==============================================================================
# synth.tcl  sar_logic to sg13g2_stdcell SPICE netlist
# ==============================================================================
# Run from the project root as: yosys -q -c flow/synth.tcl

package require json

set top       sar_logic
set rtl       rtl/sar_logic.sv
set netlist   build/sar_logic.spice
set supply    {VDDD VSS}

# Netlist ports and widths, buses written MSB first
set port_order {
    CLK   1
    PD    1
    OUTP  1
    OUTN  1
    TRK   1
    CLKC  1
    UPP   9
    UPN   9
    D    10
    DONE  1
}

set cell_root $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $cell_root/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_deck $cell_root/spice/sg13g2_stdcell.spice

# ------------------------------------------------------------------------------
# Kit subcircuit pins
# ------------------------------------------------------------------------------
# The SPICE pin order differs from the Liberty order, so the written netlist
# takes its order from the kit's own subcircuits.

proc read_subckt_pins {path} {
    set pins [dict create]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(sg13g2_\S+)\s+(.*)$} $line -> cell rest]} {
            dict set pins $cell [regexp -all -inline {\S+} $rest]
        }
    }
    if {[dict size $pins] == 0} {
        error "no sg13g2 subcircuits in $path"
    }
    return $pins
}

set kit_pins [read_subckt_pins $cell_deck]

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The RTL delay on TRK is for co-simulation only, so slang is told to drop it.

yosys read_liberty -lib $liberty
yosys read_slang --ignore-timing $rtl
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

yosys dfflibmap -liberty $liberty
yosys opt -purge
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Stubs with the signal pins in kit order replace the Liberty blackboxes, and
# the supply pins are appended to every instance afterwards.

set stub_channel [file tempfile stub_path sar_logic_cells.v]
dict for {cell pins} $kit_pins {
    set signals [lrange $pins 0 end-2]
    if {[lrange $pins end-1 end] ne {VDD VSS}} {
        error "$cell does not end in VDD VSS"
    }
    if {[llength $signals] == 0} {
        continue
    }
    puts $stub_channel "(* blackbox *) module $cell ([join $signals {, }]);"
    puts $stub_channel "    inout [join $signals {, }];"
    puts $stub_channel "endmodule"
}
close $stub_channel
yosys read_verilog -lib -overwrite $stub_path
file delete $stub_path
yosys hierarchy -check -top $top

# Port check
set json_channel [file tempfile json_path sar_logic.json]
close $json_channel
yosys write_json $json_path
set channel [open $json_path r]
set design [json::json2dict [read $channel]]
close $channel
file delete $json_path

set ports {}
set design_ports [dict get $design modules $top ports]
if {[lsort [dict keys $design_ports]] ne [lsort [dict keys $port_order]]} {
    error "ports of $top differ from the netlist port order"
}
dict for {name width} $port_order {
    if {[llength [dict get $design_ports $name bits]] != $width} {
        error "port $name of $top is not $width bits wide"
    }
    if {$width == 1} {
        lappend ports $name
    } else {
        for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
            lappend ports "$name\[$index\]"
        }
    }
}

# Kit pin order and supplies
set raw_channel [file tempfile raw_path sar_logic.spice]
close $raw_channel
yosys write_spice -pos VDDD -neg VSS -top $top $raw_path
set channel [open $raw_path r]
set raw_lines [split [read $channel] \n]
close $channel
file delete $raw_path

proc net_name {net} {
    if {[regexp {^([A-Za-z_]\w*)\.(\d+)$} $net -> base bit]} {
        return "$base\[$bit\]"
    }
    if {[regexp {^\d+(\.\d+)?$} $net]} {
        return "n[string map {. _} $net]"
    }
    return $net
}

set output [list ".subckt $top [join [concat $ports $supply] { }]"]
set cells  0
set counts [dict create]
foreach line $raw_lines {
    set fields [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $fields 0] {
        X* {
            set cell [lindex $fields end]
            if {![dict exists $kit_pins $cell]} {
                error "instance of $cell, which is not a kit cell"
            }
            set nets [lmap net [lrange $fields 1 end-1] {net_name $net}]
            if {[llength $nets] != [llength [dict get $kit_pins $cell]] - 2} {
                error "pin count of $cell does not match the kit"
            }
            lappend output [join [concat [lindex $fields 0] $nets $supply $cell] " "]
            dict incr counts $cell
            incr cells
        }
        V* - .* {
            error "unexpected line from write_spice: $line"
        }
    }
}
lappend output ".ends $top"

set channel [open $netlist w]
puts $channel "* $top  sg13g2_stdcell netlist, $cells cells\n"
puts $channel [join $output \n]
close $channel

puts "sar_logic: $cells cells"
foreach cell [lsort [dict keys $counts]] {
    puts [format "  %-22s %4d" $cell [dict get $counts $cell]]
}
