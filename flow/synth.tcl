# synthesis onto the central cells: yosys -c flow/synth.tcl, with TOP, RTL, LIB and OUT set
yosys -import

set top $::env(TOP)
set lib $::env(LIB)
set out $::env(OUT)

read_liberty -lib $lib
read_verilog -sv {*}$::env(RTL)
hierarchy -check -top $top
synth -top $top -flatten -noabc
dfflibmap -liberty $lib
abc -g AND,XOR,MUX
techmap -map [file join [file dirname [info script]] cells_map.v]
splitnets -ports
opt_clean -purge
check -assert -noinit

# every cell mapped, and no constant, because the central cells have no tie cell
select -assert-none {t:$*}
hilomap -hicell CONSTANT_ONE Y -locell CONSTANT_ZERO Y
select -assert-none t:CONSTANT_ONE t:CONSTANT_ZERO

tee -o $out/$top.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/$top.synth.v
