* TAP: supply current of the tap cell between its rails
xtap vdd vss TAP
vvdd vdd 0 {vdd}
vvss vss 0 0
.control
op
let leakage_pw = abs(i(vvdd) * v(vdd)) * 1e12
print leakage_pw
.endc
.end
