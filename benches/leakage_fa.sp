FA_X1 and the kit full adder, leakage over the input states
* written by python3 benches/energy.py leakage_fa

* a high input is tied to its side's own supply, as in the characteriser's leakage runs,
* so the supply current holds the gate current of the inputs

* state A B CI = 000
vf000 f000_vdd 0 {vdd}
xf000 0 0 0 f000_s f000_co f000_vdd 0 FA_X1
vk000 k000_vdd 0 {vdd}
xk000_1 k000_g 0 0 k000_vdd 0 sg13g2_and2_1
xk000_2 k000_x 0 0 k000_vdd 0 sg13g2_xor2_1
xk000_3 k000_co 0 k000_x k000_g k000_vdd 0 sg13g2_a21o_1
xk000_4 k000_s 0 k000_x k000_vdd 0 sg13g2_xor2_1

* state A B CI = 001
vf001 f001_vdd 0 {vdd}
xf001 0 0 f001_vdd f001_s f001_co f001_vdd 0 FA_X1
vk001 k001_vdd 0 {vdd}
xk001_1 k001_g 0 k001_vdd k001_vdd 0 sg13g2_and2_1
xk001_2 k001_x 0 k001_vdd k001_vdd 0 sg13g2_xor2_1
xk001_3 k001_co 0 k001_x k001_g k001_vdd 0 sg13g2_a21o_1
xk001_4 k001_s 0 k001_x k001_vdd 0 sg13g2_xor2_1

* state A B CI = 010
vf010 f010_vdd 0 {vdd}
xf010 0 f010_vdd 0 f010_s f010_co f010_vdd 0 FA_X1
vk010 k010_vdd 0 {vdd}
xk010_1 k010_g 0 0 k010_vdd 0 sg13g2_and2_1
xk010_2 k010_x 0 0 k010_vdd 0 sg13g2_xor2_1
xk010_3 k010_co k010_vdd k010_x k010_g k010_vdd 0 sg13g2_a21o_1
xk010_4 k010_s k010_vdd k010_x k010_vdd 0 sg13g2_xor2_1

* state A B CI = 011
vf011 f011_vdd 0 {vdd}
xf011 0 f011_vdd f011_vdd f011_s f011_co f011_vdd 0 FA_X1
vk011 k011_vdd 0 {vdd}
xk011_1 k011_g 0 k011_vdd k011_vdd 0 sg13g2_and2_1
xk011_2 k011_x 0 k011_vdd k011_vdd 0 sg13g2_xor2_1
xk011_3 k011_co k011_vdd k011_x k011_g k011_vdd 0 sg13g2_a21o_1
xk011_4 k011_s k011_vdd k011_x k011_vdd 0 sg13g2_xor2_1

* state A B CI = 100
vf100 f100_vdd 0 {vdd}
xf100 f100_vdd 0 0 f100_s f100_co f100_vdd 0 FA_X1
vk100 k100_vdd 0 {vdd}
xk100_1 k100_g k100_vdd 0 k100_vdd 0 sg13g2_and2_1
xk100_2 k100_x k100_vdd 0 k100_vdd 0 sg13g2_xor2_1
xk100_3 k100_co 0 k100_x k100_g k100_vdd 0 sg13g2_a21o_1
xk100_4 k100_s 0 k100_x k100_vdd 0 sg13g2_xor2_1

* state A B CI = 101
vf101 f101_vdd 0 {vdd}
xf101 f101_vdd 0 f101_vdd f101_s f101_co f101_vdd 0 FA_X1
vk101 k101_vdd 0 {vdd}
xk101_1 k101_g k101_vdd k101_vdd k101_vdd 0 sg13g2_and2_1
xk101_2 k101_x k101_vdd k101_vdd k101_vdd 0 sg13g2_xor2_1
xk101_3 k101_co 0 k101_x k101_g k101_vdd 0 sg13g2_a21o_1
xk101_4 k101_s 0 k101_x k101_vdd 0 sg13g2_xor2_1

* state A B CI = 110
vf110 f110_vdd 0 {vdd}
xf110 f110_vdd f110_vdd 0 f110_s f110_co f110_vdd 0 FA_X1
vk110 k110_vdd 0 {vdd}
xk110_1 k110_g k110_vdd 0 k110_vdd 0 sg13g2_and2_1
xk110_2 k110_x k110_vdd 0 k110_vdd 0 sg13g2_xor2_1
xk110_3 k110_co k110_vdd k110_x k110_g k110_vdd 0 sg13g2_a21o_1
xk110_4 k110_s k110_vdd k110_x k110_vdd 0 sg13g2_xor2_1

* state A B CI = 111
vf111 f111_vdd 0 {vdd}
xf111 f111_vdd f111_vdd f111_vdd f111_s f111_co f111_vdd 0 FA_X1
vk111 k111_vdd 0 {vdd}
xk111_1 k111_g k111_vdd k111_vdd k111_vdd 0 sg13g2_and2_1
xk111_2 k111_x k111_vdd k111_vdd k111_vdd 0 sg13g2_xor2_1
xk111_3 k111_co k111_vdd k111_x k111_g k111_vdd 0 sg13g2_a21o_1
xk111_4 k111_s k111_vdd k111_x k111_vdd 0 sg13g2_xor2_1

.control
op

* fuma supply power in each state, and the mean
let fuma_leakage_000_pw = -v(f000_vdd) * i(vf000) * 1e12
let fuma_leakage_001_pw = -v(f001_vdd) * i(vf001) * 1e12
let fuma_leakage_010_pw = -v(f010_vdd) * i(vf010) * 1e12
let fuma_leakage_011_pw = -v(f011_vdd) * i(vf011) * 1e12
let fuma_leakage_100_pw = -v(f100_vdd) * i(vf100) * 1e12
let fuma_leakage_101_pw = -v(f101_vdd) * i(vf101) * 1e12
let fuma_leakage_110_pw = -v(f110_vdd) * i(vf110) * 1e12
let fuma_leakage_111_pw = -v(f111_vdd) * i(vf111) * 1e12
let fuma_leakage_pw = (fuma_leakage_000_pw + fuma_leakage_001_pw + fuma_leakage_010_pw + fuma_leakage_011_pw + fuma_leakage_100_pw + fuma_leakage_101_pw + fuma_leakage_110_pw + fuma_leakage_111_pw) / 8

* kit supply power in each state, and the mean
let kit_leakage_000_pw = -v(k000_vdd) * i(vk000) * 1e12
let kit_leakage_001_pw = -v(k001_vdd) * i(vk001) * 1e12
let kit_leakage_010_pw = -v(k010_vdd) * i(vk010) * 1e12
let kit_leakage_011_pw = -v(k011_vdd) * i(vk011) * 1e12
let kit_leakage_100_pw = -v(k100_vdd) * i(vk100) * 1e12
let kit_leakage_101_pw = -v(k101_vdd) * i(vk101) * 1e12
let kit_leakage_110_pw = -v(k110_vdd) * i(vk110) * 1e12
let kit_leakage_111_pw = -v(k111_vdd) * i(vk111) * 1e12
let kit_leakage_pw = (kit_leakage_000_pw + kit_leakage_001_pw + kit_leakage_010_pw + kit_leakage_011_pw + kit_leakage_100_pw + kit_leakage_101_pw + kit_leakage_110_pw + kit_leakage_111_pw) / 8

let leakage_ratio = fuma_leakage_pw / kit_leakage_pw
echo "fuma_leakage_000_pw = $&fuma_leakage_000_pw"
echo "fuma_leakage_001_pw = $&fuma_leakage_001_pw"
echo "fuma_leakage_010_pw = $&fuma_leakage_010_pw"
echo "fuma_leakage_011_pw = $&fuma_leakage_011_pw"
echo "fuma_leakage_100_pw = $&fuma_leakage_100_pw"
echo "fuma_leakage_101_pw = $&fuma_leakage_101_pw"
echo "fuma_leakage_110_pw = $&fuma_leakage_110_pw"
echo "fuma_leakage_111_pw = $&fuma_leakage_111_pw"
echo "fuma_leakage_pw = $&fuma_leakage_pw"
echo "kit_leakage_000_pw = $&kit_leakage_000_pw"
echo "kit_leakage_001_pw = $&kit_leakage_001_pw"
echo "kit_leakage_010_pw = $&kit_leakage_010_pw"
echo "kit_leakage_011_pw = $&kit_leakage_011_pw"
echo "kit_leakage_100_pw = $&kit_leakage_100_pw"
echo "kit_leakage_101_pw = $&kit_leakage_101_pw"
echo "kit_leakage_110_pw = $&kit_leakage_110_pw"
echo "kit_leakage_111_pw = $&kit_leakage_111_pw"
echo "kit_leakage_pw = $&kit_leakage_pw"
echo "leakage_ratio = $&leakage_ratio"
.endc
.end
