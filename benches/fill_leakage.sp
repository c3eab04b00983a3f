filler supply leakage

* each filler on its own supply
vdd1 vdd1 0 {vdd}
vdd4 vdd4 0 {vdd}
x1 vdd1 0 FILL1
x4 vdd4 0 FILL4

.control
op
let fill1 = abs(i(vdd1)) * 1e9
let fill4 = abs(i(vdd4)) * 1e9
echo "fill1_leakage_na = $&fill1"
echo "fill4_leakage_na = $&fill4"
.endc
.end
