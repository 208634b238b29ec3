# synthesis onto the central cells: yosys -c flow/synth.tcl, with TOP, RTL, LIB and OUT set
yosys -import

set top $::env(TOP)
set lib $::env(LIB)
set out $::env(OUT)

read_liberty -lib $lib
read_verilog -sv {*}$::env(RTL)
hierarchy -check -top $top
synth -top $top -flatten -noabc
# SDFFR_X1 stands only where the RTL instantiates it, so that no plain flop lands on the scan cell.
dfflibmap -dont_use SDFFR_X1 -liberty $lib
abc -g AND,XOR,MUX
techmap -map [file join [file dirname [info script]] cells_map.v]
splitnets -ports
opt_clean -purge
check -assert -noinit

# every cell mapped
select -assert-none {t:$*}

# no constant, x or z bit on a cell pin or an output port
# Synthesis inserts no tie cell, since the RTL instantiates TIEHI and TIELO where it needs them, and an
# out-of-range bus index otherwise reaches routing as an unroutable net, so each such pin is named here. The json package comes from tcllib (Debian package tcllib).
package require json

proc bits_of {bits kinds} {
    set found {}
    foreach bit $bits {
        if {$bit in $kinds} {
            lappend found $bit
        } elseif {$bit ni {0 1 x z} && ![string is digit -strict $bit]} {
            error "unreadable bit '$bit' in the netlist dump"
        }
    }
    return [lsort -unique $found]
}

close [file tempfile dump]
try {
    write_json $dump
    set channel [open $dump]
    set design [json::json2dict [read $channel]]
    close $channel
} finally {
    file delete $dump
}
set module [dict get $design modules $top]
set pins {}
dict for {port wire} [dict get $module ports] {
    lappend pins "port $port" [dict get $wire bits]
}
dict for {instance cell} [dict get $module cells] {
    dict for {pin bits} [dict get $cell connections] {
        lappend pins "$instance/$pin" $bits
    }
}
foreach {kinds message} {{x z} "x or z bit drives" {0 1} "constant bit drives"} {
    set driven {}
    foreach {pin bits} $pins {
        set found [bits_of $bits $kinds]
        if {$found ne ""} {
            lappend driven "$pin ([join $found /])"
        }
    }
    if {$driven ne ""} {
        error "$message [join $driven {, }]"
    }
}

tee -o $out/$top.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/$top.synth.v
