BUF_X2 and sg13g2_buf_2, energy and FO4 delay
* written by python3 benches/energy.py energy_buf

* supplies
vdrive drive 0 {vdd}
vload load 0 {vdd}
vfuma fuma_vdd 0 {vdd}
vkit kit_vdd 0 {vdd}
vfuma_in fuma_in_vdd 0 {vdd}
vkit_in kit_in_vdd 0 {vdd}
vbare bare_vdd 0 {vdd}

* input vectors (A), one each 1 ns
* 0 1 0
va a 0 pwl(0 0
+ 1n 0 1.05n {vdd}
+ 2n {vdd} 2.05n 0)

* two INV_X1 stages before each input
xfa1 a fa1 drive 0 INV_X1
xfa2 fa1 fa fuma_in_vdd 0 INV_X1
xka1 a ka1 drive 0 INV_X1
xka2 ka1 ka kit_in_vdd 0 INV_X1
xba1 a ba1 drive 0 INV_X1
xba2 ba1 ba bare_vdd 0 INV_X1

* cells
xfuma fa fx fuma_vdd 0 BUF_X2
xkit1 kx ka kit_vdd 0 sg13g2_buf_2

* 4 INV_X1 loads on each output
xfx1 fx fx1 load 0 INV_X1
xfx2 fx fx2 load 0 INV_X1
xfx3 fx fx3 load 0 INV_X1
xfx4 fx fx4 load 0 INV_X1
xkx1 kx kx1 load 0 INV_X1
xkx2 kx kx2 load 0 INV_X1
xkx3 kx kx3 load 0 INV_X1
xkx4 kx kx4 load 0 INV_X1

.control
tran 5p 3n
let half = 0.5 * v(drive)[0]
let bare_supply = -v(bare_vdd) * i(vbare)
meas tran bare_total integ bare_supply from=1n to=3n > measures.txt

* fuma delays from each input that changed, and supply energy
meas tran fuma_d1 trig v(fa) val=$&half rise=1 td=1n targ v(fx) val=$&half rise=1 td=1n >> measures.txt
meas tran fuma_d2 trig v(fa) val=$&half fall=1 td=2n targ v(fx) val=$&half fall=1 td=2n >> measures.txt
compose fuma_delays values fuma_d1 fuma_d2
let fuma_delay = vecmax(fuma_delays)
let fuma_supply = -v(fuma_vdd) * i(vfuma)
meas tran fuma_total integ fuma_supply from=1n to=3n >> measures.txt
let fuma_power = fuma_total / 2e-9
let fuma_energy = fuma_total / 2
let fuma_cell_pdp = fuma_power * fuma_delay
let fuma_in_supply = -v(fuma_in_vdd) * i(vfuma_in)
meas tran fuma_in_total integ fuma_in_supply from=1n to=3n >> measures.txt
let fuma_input = (fuma_in_total - bare_total) / 2
let fuma_pdp = (fuma_total + fuma_in_total - bare_total) / 2e-9 * fuma_delay
let fuma_power_uw = fuma_power * 1e6
let fuma_delay_ps = fuma_delay * 1e12
let fuma_pdp_fj = fuma_pdp * 1e15
let fuma_cell_pdp_fj = fuma_cell_pdp * 1e15
let fuma_energy_fj = fuma_energy * 1e15
let fuma_input_fj = fuma_input * 1e15

* kit delays from each input that changed, and supply energy
meas tran kit_d1 trig v(ka) val=$&half rise=1 td=1n targ v(kx) val=$&half rise=1 td=1n >> measures.txt
meas tran kit_d2 trig v(ka) val=$&half fall=1 td=2n targ v(kx) val=$&half fall=1 td=2n >> measures.txt
compose kit_delays values kit_d1 kit_d2
let kit_delay = vecmax(kit_delays)
let kit_supply = -v(kit_vdd) * i(vkit)
meas tran kit_total integ kit_supply from=1n to=3n >> measures.txt
let kit_power = kit_total / 2e-9
let kit_energy = kit_total / 2
let kit_cell_pdp = kit_power * kit_delay
let kit_in_supply = -v(kit_in_vdd) * i(vkit_in)
meas tran kit_in_total integ kit_in_supply from=1n to=3n >> measures.txt
let kit_input = (kit_in_total - bare_total) / 2
let kit_pdp = (kit_total + kit_in_total - bare_total) / 2e-9 * kit_delay
let kit_power_uw = kit_power * 1e6
let kit_delay_ps = kit_delay * 1e12
let kit_pdp_fj = kit_pdp * 1e15
let kit_cell_pdp_fj = kit_cell_pdp * 1e15
let kit_energy_fj = kit_energy * 1e15
let kit_input_fj = kit_input * 1e15
let pdp_ratio = fuma_pdp / kit_pdp
let cell_pdp_ratio = fuma_cell_pdp / kit_cell_pdp

echo "fuma_power_uw = $&fuma_power_uw"
echo "fuma_delay_ps = $&fuma_delay_ps"
echo "fuma_pdp_fj = $&fuma_pdp_fj"
echo "fuma_energy_fj = $&fuma_energy_fj"
echo "fuma_input_fj = $&fuma_input_fj"
echo "fuma_cell_pdp_fj = $&fuma_cell_pdp_fj"
echo "kit_power_uw = $&kit_power_uw"
echo "kit_delay_ps = $&kit_delay_ps"
echo "kit_pdp_fj = $&kit_pdp_fj"
echo "kit_energy_fj = $&kit_energy_fj"
echo "kit_input_fj = $&kit_input_fj"
echo "kit_cell_pdp_fj = $&kit_cell_pdp_fj"
echo "pdp_ratio = $&pdp_ratio"
echo "cell_pdp_ratio = $&cell_pdp_ratio"
.endc
.end
