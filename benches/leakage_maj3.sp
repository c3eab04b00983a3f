MAJ3_X1 and the kit majority, leakage over the input states
* written by python3 benches/energy.py leakage_maj3

* a high input is tied to its side's own supply, as in the characteriser's leakage runs,
* so the supply current holds the gate current of the inputs

* state ABC = 000
vf000 f000_vdd 0 {vdd}
xf000 0 0 0 f000_y f000_vdd 0 MAJ3_X1
vk000 k000_vdd 0 {vdd}
xk000_1 k000_nab 0 0 k000_vdd 0 sg13g2_nand2_1
xk000_2 k000_nabc 0 0 0 k000_vdd 0 sg13g2_o21ai_1
xk000_3 k000_y k000_nab k000_nabc k000_vdd 0 sg13g2_nand2_1

* state ABC = 001
vf001 f001_vdd 0 {vdd}
xf001 0 0 f001_vdd f001_y f001_vdd 0 MAJ3_X1
vk001 k001_vdd 0 {vdd}
xk001_1 k001_nab 0 0 k001_vdd 0 sg13g2_nand2_1
xk001_2 k001_nabc 0 0 k001_vdd k001_vdd 0 sg13g2_o21ai_1
xk001_3 k001_y k001_nab k001_nabc k001_vdd 0 sg13g2_nand2_1

* state ABC = 010
vf010 f010_vdd 0 {vdd}
xf010 0 f010_vdd 0 f010_y f010_vdd 0 MAJ3_X1
vk010 k010_vdd 0 {vdd}
xk010_1 k010_nab 0 k010_vdd k010_vdd 0 sg13g2_nand2_1
xk010_2 k010_nabc 0 k010_vdd 0 k010_vdd 0 sg13g2_o21ai_1
xk010_3 k010_y k010_nab k010_nabc k010_vdd 0 sg13g2_nand2_1

* state ABC = 011
vf011 f011_vdd 0 {vdd}
xf011 0 f011_vdd f011_vdd f011_y f011_vdd 0 MAJ3_X1
vk011 k011_vdd 0 {vdd}
xk011_1 k011_nab 0 k011_vdd k011_vdd 0 sg13g2_nand2_1
xk011_2 k011_nabc 0 k011_vdd k011_vdd k011_vdd 0 sg13g2_o21ai_1
xk011_3 k011_y k011_nab k011_nabc k011_vdd 0 sg13g2_nand2_1

* state ABC = 100
vf100 f100_vdd 0 {vdd}
xf100 f100_vdd 0 0 f100_y f100_vdd 0 MAJ3_X1
vk100 k100_vdd 0 {vdd}
xk100_1 k100_nab k100_vdd 0 k100_vdd 0 sg13g2_nand2_1
xk100_2 k100_nabc k100_vdd 0 0 k100_vdd 0 sg13g2_o21ai_1
xk100_3 k100_y k100_nab k100_nabc k100_vdd 0 sg13g2_nand2_1

* state ABC = 101
vf101 f101_vdd 0 {vdd}
xf101 f101_vdd 0 f101_vdd f101_y f101_vdd 0 MAJ3_X1
vk101 k101_vdd 0 {vdd}
xk101_1 k101_nab k101_vdd 0 k101_vdd 0 sg13g2_nand2_1
xk101_2 k101_nabc k101_vdd 0 k101_vdd k101_vdd 0 sg13g2_o21ai_1
xk101_3 k101_y k101_nab k101_nabc k101_vdd 0 sg13g2_nand2_1

* state ABC = 110
vf110 f110_vdd 0 {vdd}
xf110 f110_vdd f110_vdd 0 f110_y f110_vdd 0 MAJ3_X1
vk110 k110_vdd 0 {vdd}
xk110_1 k110_nab k110_vdd k110_vdd k110_vdd 0 sg13g2_nand2_1
xk110_2 k110_nabc k110_vdd k110_vdd 0 k110_vdd 0 sg13g2_o21ai_1
xk110_3 k110_y k110_nab k110_nabc k110_vdd 0 sg13g2_nand2_1

* state ABC = 111
vf111 f111_vdd 0 {vdd}
xf111 f111_vdd f111_vdd f111_vdd f111_y f111_vdd 0 MAJ3_X1
vk111 k111_vdd 0 {vdd}
xk111_1 k111_nab k111_vdd k111_vdd k111_vdd 0 sg13g2_nand2_1
xk111_2 k111_nabc k111_vdd k111_vdd k111_vdd k111_vdd 0 sg13g2_o21ai_1
xk111_3 k111_y k111_nab k111_nabc k111_vdd 0 sg13g2_nand2_1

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
