if {[llength $argv] != 5} {
    error "usage: yosys -c synth.tcl -- RTL LIBERTY KIT_SPICE WORK_DIR NETLIST"
}
lassign $argv rtl liberty kit_spice work_dir netlist

# subcircuit interface, LSB first, supplies last
set ports {clk rst_n}
foreach {name width} {op 2 addr_a 4 addr_b 4 addr_d 4 din 16} {
    for {set i 0} {$i < $width} {incr i} { lappend ports ${name}_$i }
}
lappend ports gclk
foreach {name width} {row_a 4 row_b 4 row_d 4 wop 1 wsel 1 rsel 1 data 16} {
    if {$width == 1} {
        lappend ports $name
    } else {
        for {set i 0} {$i < $width} {incr i} { lappend ports ${name}_$i }
    }
}
lappend ports vddp vss

# map to the kit's cells
yosys read_liberty -lib $liberty
yosys read_slang $rtl --top novrix_sequencer
yosys hierarchy -check -top novrix_sequencer
yosys synth -top novrix_sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys stat -liberty $liberty
yosys design -save mapped

# The Liberty orders a cell's pins differently from the kit's SPICE, and
# write_spice follows the module it finds. Empty modules built from the kit's
# .subckt lines replace the Liberty views, so the instances come out in the
# kit's pin order. VDD and VSS are inputs so that add -global_input can reach
# them, and the modules only become black boxes after that.
set stubs [file join $work_dir stdcell_stubs.v]
set source [open $kit_spice r]
set sink [open $stubs w]
while {[gets $source line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $fields 0]] ne ".subckt"} continue
    set pins [lrange $fields 2 end]
    puts $sink "module [lindex $fields 1] ([join $pins {, }]);"
    foreach pin $pins {
        puts $sink "  [expr {$pin in {VDD VSS} ? {input} : {inout}}] $pin;"
    }
    puts $sink "endmodule\n"
}
close $source
close $sink

yosys design -reset
yosys read_verilog -noblackbox $stubs
yosys design -copy-from mapped novrix_sequencer
yosys hierarchy -check -top novrix_sequencer

# supplies
yosys add -global_input VDD 1
yosys add -global_input VSS 1
yosys blackbox sg13g2_*
yosys cd novrix_sequencer
yosys rename VDD vddp
yosys rename VSS vss
yosys cd

# single-bit names, internal nets named after their neighbours
yosys splitnets -ports -format _
yosys opt_clean -purge
yosys autoname
yosys check -assert

# write_spice leaves the top module flat, without a .subckt around it
set raw [file join $work_dir novrix_sequencer.raw.spice]
yosys setattr -mod -unset top novrix_sequencer
yosys write_spice $raw

# read_slang does not keep the declared port order, so the header is rewritten
# in the interface order above. Unconnected pins, jumpers or a port set that
# differs from the list stop the build, because the macro deck connects by
# position.
set source [open $raw r]
set lines [split [read $source] "\n"]
close $source
set body {}
set header {}
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    switch -glob -- [string toupper [lindex $fields 0]] {
        .SUBCKT {
            if {[lindex $fields 1] ne "novrix_sequencer" || $header ne ""} {
                error "unexpected subcircuit in $raw: $line"
            }
            set header [lrange $fields 2 end]
        }
        .ENDS { }
        X* {
            if {[regexp {_NC\d} $line]} { error "unconnected cell pin: $line" }
            if {![regexp {^[A-Za-z0-9_ ]+$} $line]} { error "unusual net name: $line" }
            lappend body [join $fields " "]
        }
        "" - "\\**" { }
        default { error "unexpected line in $raw: $line" }
    }
}
if {[lsort $header] ne [lsort $ports]} {
    error "netlist ports differ from the interface\n  netlist: $header\n  expected: $ports"
}

set sink [open $netlist w]
puts $sink "* novrix_sequencer mapped to sg13g2 standard cells by Yosys from $rtl"
puts $sink ".subckt novrix_sequencer [join $ports { }]"
puts $sink [join $body "\n"]
puts $sink ".ends novrix_sequencer"
close $sink
