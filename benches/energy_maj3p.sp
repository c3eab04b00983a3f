MAJ3P_X1 beside MAJ3_X1, the sized and the unsized majority, energy and FO4 delay
* written by python3 benches/energy.py energy_maj3p

* supplies
vdrive drive 0 {vdd}
vload load 0 {vdd}
vsized sized_vdd 0 {vdd}
vunsized unsized_vdd 0 {vdd}
vsized_in sized_in_vdd 0 {vdd}
vunsized_in unsized_in_vdd 0 {vdd}
vbare bare_vdd 0 {vdd}

* input vectors (ABC), one each 1 ns
* 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010 001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101 010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110 100 111 101 110 101 111 110 111 000
va a 0 pwl(0 0
+ 7n 0 7.05n {vdd}
+ 8n {vdd} 8.05n 0
+ 9n 0 9.05n {vdd}
+ 10n {vdd} 10.05n 0
+ 11n 0 11.05n {vdd}
+ 12n {vdd} 12.05n 0
+ 13n 0 13.05n {vdd}
+ 14n {vdd} 14.05n 0
+ 19n 0 19.05n {vdd}
+ 20n {vdd} 20.05n 0
+ 21n 0 21.05n {vdd}
+ 22n {vdd} 22.05n 0
+ 23n 0 23.05n {vdd}
+ 24n {vdd} 24.05n 0
+ 25n 0 25.05n {vdd}
+ 26n {vdd} 26.05n 0
+ 29n 0 29.05n {vdd}
+ 30n {vdd} 30.05n 0
+ 31n 0 31.05n {vdd}
+ 32n {vdd} 32.05n 0
+ 33n 0 33.05n {vdd}
+ 34n {vdd} 34.05n 0
+ 35n 0 35.05n {vdd}
+ 36n {vdd} 36.05n 0
+ 37n 0 37.05n {vdd}
+ 38n {vdd} 38.05n 0
+ 39n 0 39.05n {vdd}
+ 40n {vdd} 40.05n 0
+ 41n 0 41.05n {vdd}
+ 42n {vdd} 42.05n 0
+ 43n 0 43.05n {vdd}
+ 56n {vdd} 56.05n 0)
vb b 0 pwl(0 0
+ 3n 0 3.05n {vdd}
+ 4n {vdd} 4.05n 0
+ 5n 0 5.05n {vdd}
+ 6n {vdd} 6.05n 0
+ 11n 0 11.05n {vdd}
+ 12n {vdd} 12.05n 0
+ 13n 0 13.05n {vdd}
+ 14n {vdd} 14.05n 0
+ 15n 0 15.05n {vdd}
+ 16n {vdd} 16.05n 0
+ 17n 0 17.05n {vdd}
+ 18n {vdd} 18.05n 0
+ 23n 0 23.05n {vdd}
+ 24n {vdd} 24.05n 0
+ 25n 0 25.05n {vdd}
+ 29n {vdd} 29.05n 0
+ 30n 0 30.05n {vdd}
+ 31n {vdd} 31.05n 0
+ 32n 0 32.05n {vdd}
+ 37n {vdd} 37.05n 0
+ 38n 0 38.05n {vdd}
+ 39n {vdd} 39.05n 0
+ 40n 0 40.05n {vdd}
+ 44n {vdd} 44.05n 0
+ 47n 0 47.05n {vdd}
+ 48n {vdd} 48.05n 0
+ 49n 0 49.05n {vdd}
+ 50n {vdd} 50.05n 0
+ 51n 0 51.05n {vdd}
+ 52n {vdd} 52.05n 0
+ 53n 0 53.05n {vdd}
+ 56n {vdd} 56.05n 0)
vc c 0 pwl(0 0
+ 1n 0 1.05n {vdd}
+ 2n {vdd} 2.05n 0
+ 5n 0 5.05n {vdd}
+ 6n {vdd} 6.05n 0
+ 9n 0 9.05n {vdd}
+ 10n {vdd} 10.05n 0
+ 13n 0 13.05n {vdd}
+ 15n {vdd} 15.05n 0
+ 16n 0 16.05n {vdd}
+ 19n {vdd} 19.05n 0
+ 20n 0 20.05n {vdd}
+ 23n {vdd} 23.05n 0
+ 24n 0 24.05n {vdd}
+ 26n {vdd} 26.05n 0
+ 27n 0 27.05n {vdd}
+ 28n {vdd} 28.05n 0
+ 31n 0 31.05n {vdd}
+ 32n {vdd} 32.05n 0
+ 35n 0 35.05n {vdd}
+ 37n {vdd} 37.05n 0
+ 38n 0 38.05n {vdd}
+ 41n {vdd} 41.05n 0
+ 42n 0 42.05n {vdd}
+ 44n {vdd} 44.05n 0
+ 45n 0 45.05n {vdd}
+ 46n {vdd} 46.05n 0
+ 49n 0 49.05n {vdd}
+ 51n {vdd} 51.05n 0
+ 52n 0 52.05n {vdd}
+ 54n {vdd} 54.05n 0
+ 55n 0 55.05n {vdd}
+ 56n {vdd} 56.05n 0)

* two INV_X1 stages before each input
xsa1 a sa1 drive 0 INV_X1
xsa2 sa1 sa sized_in_vdd 0 INV_X1
xsb1 b sb1 drive 0 INV_X1
xsb2 sb1 sb sized_in_vdd 0 INV_X1
xsc1 c sc1 drive 0 INV_X1
xsc2 sc1 sc sized_in_vdd 0 INV_X1
xua1 a ua1 drive 0 INV_X1
xua2 ua1 ua unsized_in_vdd 0 INV_X1
xub1 b ub1 drive 0 INV_X1
xub2 ub1 ub unsized_in_vdd 0 INV_X1
xuc1 c uc1 drive 0 INV_X1
xuc2 uc1 uc unsized_in_vdd 0 INV_X1
xba1 a ba1 drive 0 INV_X1
xba2 ba1 ba bare_vdd 0 INV_X1
xbb1 b bb1 drive 0 INV_X1
xbb2 bb1 bb bare_vdd 0 INV_X1
xbc1 c bc1 drive 0 INV_X1
xbc2 bc1 bc bare_vdd 0 INV_X1

* cells
xsized sa sb sc sy sized_vdd 0 MAJ3P_X1
xunsized1 ua ub uc uy unsized_vdd 0 MAJ3_X1

* 4 INV_X1 loads on each output
xsy1 sy sy1 load 0 INV_X1
xsy2 sy sy2 load 0 INV_X1
xsy3 sy sy3 load 0 INV_X1
xsy4 sy sy4 load 0 INV_X1
xuy1 uy uy1 load 0 INV_X1
xuy2 uy uy2 load 0 INV_X1
xuy3 uy uy3 load 0 INV_X1
xuy4 uy uy4 load 0 INV_X1

.control
tran 5p 57n
let half = 0.5 * v(drive)[0]
let bare_supply = -v(bare_vdd) * i(vbare)
meas tran bare_total integ bare_supply from=1n to=57n > measures.txt

* sized delays from each input that changed, and supply energy
meas tran sized_d1 trig v(sb) val=$&half rise=1 td=5n targ v(sy) val=$&half rise=1 td=5n >> measures.txt
meas tran sized_d2 trig v(sc) val=$&half rise=1 td=5n targ v(sy) val=$&half rise=1 td=5n >> measures.txt
meas tran sized_d3 trig v(sb) val=$&half fall=1 td=6n targ v(sy) val=$&half fall=1 td=6n >> measures.txt
meas tran sized_d4 trig v(sc) val=$&half fall=1 td=6n targ v(sy) val=$&half fall=1 td=6n >> measures.txt
meas tran sized_d5 trig v(sa) val=$&half rise=1 td=9n targ v(sy) val=$&half rise=1 td=9n >> measures.txt
meas tran sized_d6 trig v(sc) val=$&half rise=1 td=9n targ v(sy) val=$&half rise=1 td=9n >> measures.txt
meas tran sized_d7 trig v(sa) val=$&half fall=1 td=10n targ v(sy) val=$&half fall=1 td=10n >> measures.txt
meas tran sized_d8 trig v(sc) val=$&half fall=1 td=10n targ v(sy) val=$&half fall=1 td=10n >> measures.txt
meas tran sized_d9 trig v(sa) val=$&half rise=1 td=11n targ v(sy) val=$&half rise=1 td=11n >> measures.txt
meas tran sized_d10 trig v(sb) val=$&half rise=1 td=11n targ v(sy) val=$&half rise=1 td=11n >> measures.txt
meas tran sized_d11 trig v(sa) val=$&half fall=1 td=12n targ v(sy) val=$&half fall=1 td=12n >> measures.txt
meas tran sized_d12 trig v(sb) val=$&half fall=1 td=12n targ v(sy) val=$&half fall=1 td=12n >> measures.txt
meas tran sized_d13 trig v(sa) val=$&half rise=1 td=13n targ v(sy) val=$&half rise=1 td=13n >> measures.txt
meas tran sized_d14 trig v(sb) val=$&half rise=1 td=13n targ v(sy) val=$&half rise=1 td=13n >> measures.txt
meas tran sized_d15 trig v(sc) val=$&half rise=1 td=13n targ v(sy) val=$&half rise=1 td=13n >> measures.txt
meas tran sized_d16 trig v(sa) val=$&half fall=1 td=14n targ v(sy) val=$&half fall=1 td=14n >> measures.txt
meas tran sized_d17 trig v(sb) val=$&half fall=1 td=14n targ v(sy) val=$&half fall=1 td=14n >> measures.txt
meas tran sized_d18 trig v(sb) val=$&half rise=1 td=17n targ v(sy) val=$&half rise=1 td=17n >> measures.txt
meas tran sized_d19 trig v(sb) val=$&half fall=1 td=18n targ v(sy) val=$&half fall=1 td=18n >> measures.txt
meas tran sized_d20 trig v(sa) val=$&half rise=1 td=21n targ v(sy) val=$&half rise=1 td=21n >> measures.txt
meas tran sized_d21 trig v(sa) val=$&half fall=1 td=22n targ v(sy) val=$&half fall=1 td=22n >> measures.txt
meas tran sized_d22 trig v(sa) val=$&half rise=1 td=23n targ v(sy) val=$&half rise=1 td=23n >> measures.txt
meas tran sized_d23 trig v(sb) val=$&half rise=1 td=23n targ v(sy) val=$&half rise=1 td=23n >> measures.txt
meas tran sized_d24 trig v(sc) val=$&half fall=1 td=23n targ v(sy) val=$&half rise=1 td=23n >> measures.txt
meas tran sized_d25 trig v(sa) val=$&half fall=1 td=24n targ v(sy) val=$&half fall=1 td=24n >> measures.txt
meas tran sized_d26 trig v(sb) val=$&half fall=1 td=24n targ v(sy) val=$&half fall=1 td=24n >> measures.txt
meas tran sized_d27 trig v(sc) val=$&half rise=1 td=24n targ v(sy) val=$&half fall=1 td=24n >> measures.txt
meas tran sized_d28 trig v(sa) val=$&half rise=1 td=25n targ v(sy) val=$&half rise=1 td=25n >> measures.txt
meas tran sized_d29 trig v(sb) val=$&half rise=1 td=25n targ v(sy) val=$&half rise=1 td=25n >> measures.txt
meas tran sized_d30 trig v(sa) val=$&half fall=1 td=26n targ v(sy) val=$&half fall=1 td=26n >> measures.txt
meas tran sized_d31 trig v(sc) val=$&half fall=1 td=26n targ v(sy) val=$&half fall=1 td=26n >> measures.txt
meas tran sized_d32 trig v(sc) val=$&half rise=1 td=27n targ v(sy) val=$&half rise=1 td=27n >> measures.txt
meas tran sized_d33 trig v(sc) val=$&half fall=1 td=28n targ v(sy) val=$&half fall=1 td=28n >> measures.txt
meas tran sized_d34 trig v(sa) val=$&half rise=1 td=31n targ v(sy) val=$&half rise=1 td=31n >> measures.txt
meas tran sized_d35 trig v(sb) val=$&half fall=1 td=31n targ v(sy) val=$&half rise=1 td=31n >> measures.txt
meas tran sized_d36 trig v(sc) val=$&half rise=1 td=31n targ v(sy) val=$&half rise=1 td=31n >> measures.txt
meas tran sized_d37 trig v(sa) val=$&half fall=1 td=32n targ v(sy) val=$&half fall=1 td=32n >> measures.txt
meas tran sized_d38 trig v(sb) val=$&half rise=1 td=32n targ v(sy) val=$&half fall=1 td=32n >> measures.txt
meas tran sized_d39 trig v(sc) val=$&half fall=1 td=32n targ v(sy) val=$&half fall=1 td=32n >> measures.txt
meas tran sized_d40 trig v(sa) val=$&half rise=1 td=33n targ v(sy) val=$&half rise=1 td=33n >> measures.txt
meas tran sized_d41 trig v(sa) val=$&half fall=1 td=34n targ v(sy) val=$&half fall=1 td=34n >> measures.txt
meas tran sized_d42 trig v(sa) val=$&half rise=1 td=35n targ v(sy) val=$&half rise=1 td=35n >> measures.txt
meas tran sized_d43 trig v(sc) val=$&half rise=1 td=35n targ v(sy) val=$&half rise=1 td=35n >> measures.txt
meas tran sized_d44 trig v(sa) val=$&half rise=1 td=37n targ v(sy) val=$&half fall=1 td=37n >> measures.txt
meas tran sized_d45 trig v(sb) val=$&half fall=1 td=37n targ v(sy) val=$&half fall=1 td=37n >> measures.txt
meas tran sized_d46 trig v(sc) val=$&half fall=1 td=37n targ v(sy) val=$&half fall=1 td=37n >> measures.txt
meas tran sized_d47 trig v(sa) val=$&half fall=1 td=38n targ v(sy) val=$&half rise=1 td=38n >> measures.txt
meas tran sized_d48 trig v(sb) val=$&half rise=1 td=38n targ v(sy) val=$&half rise=1 td=38n >> measures.txt
meas tran sized_d49 trig v(sc) val=$&half rise=1 td=38n targ v(sy) val=$&half rise=1 td=38n >> measures.txt
meas tran sized_d50 trig v(sb) val=$&half fall=1 td=44n targ v(sy) val=$&half fall=1 td=44n >> measures.txt
meas tran sized_d51 trig v(sc) val=$&half fall=1 td=44n targ v(sy) val=$&half fall=1 td=44n >> measures.txt
meas tran sized_d52 trig v(sc) val=$&half rise=1 td=45n targ v(sy) val=$&half rise=1 td=45n >> measures.txt
meas tran sized_d53 trig v(sc) val=$&half fall=1 td=46n targ v(sy) val=$&half fall=1 td=46n >> measures.txt
meas tran sized_d54 trig v(sb) val=$&half rise=1 td=47n targ v(sy) val=$&half rise=1 td=47n >> measures.txt
meas tran sized_d55 trig v(sb) val=$&half fall=1 td=48n targ v(sy) val=$&half fall=1 td=48n >> measures.txt
meas tran sized_d56 trig v(sb) val=$&half rise=1 td=49n targ v(sy) val=$&half rise=1 td=49n >> measures.txt
meas tran sized_d57 trig v(sc) val=$&half rise=1 td=49n targ v(sy) val=$&half rise=1 td=49n >> measures.txt
meas tran sized_d58 trig v(sa) val=$&half fall=1 td=56n targ v(sy) val=$&half fall=1 td=56n >> measures.txt
meas tran sized_d59 trig v(sb) val=$&half fall=1 td=56n targ v(sy) val=$&half fall=1 td=56n >> measures.txt
meas tran sized_d60 trig v(sc) val=$&half fall=1 td=56n targ v(sy) val=$&half fall=1 td=56n >> measures.txt
compose sized_delays values sized_d1 sized_d2 sized_d3 sized_d4 sized_d5 sized_d6 sized_d7 sized_d8 sized_d9 sized_d10 sized_d11 sized_d12 sized_d13 sized_d14 sized_d15 sized_d16 sized_d17 sized_d18 sized_d19 sized_d20 sized_d21 sized_d22 sized_d23 sized_d24 sized_d25 sized_d26 sized_d27 sized_d28 sized_d29 sized_d30 sized_d31 sized_d32 sized_d33 sized_d34 sized_d35 sized_d36 sized_d37 sized_d38 sized_d39 sized_d40 sized_d41 sized_d42 sized_d43 sized_d44 sized_d45 sized_d46 sized_d47 sized_d48 sized_d49 sized_d50 sized_d51 sized_d52 sized_d53 sized_d54 sized_d55 sized_d56 sized_d57 sized_d58 sized_d59 sized_d60
let sized_delay = vecmax(sized_delays)
let sized_supply = -v(sized_vdd) * i(vsized)
meas tran sized_total integ sized_supply from=1n to=57n >> measures.txt
let sized_power = sized_total / 56e-9
let sized_energy = sized_total / 56
let sized_cell_pdp = sized_power * sized_delay
let sized_in_supply = -v(sized_in_vdd) * i(vsized_in)
meas tran sized_in_total integ sized_in_supply from=1n to=57n >> measures.txt
let sized_input = (sized_in_total - bare_total) / 56
let sized_pdp = (sized_total + sized_in_total - bare_total) / 56e-9 * sized_delay
let sized_power_uw = sized_power * 1e6
let sized_delay_ps = sized_delay * 1e12
let sized_pdp_fj = sized_pdp * 1e15
let sized_cell_pdp_fj = sized_cell_pdp * 1e15
let sized_energy_fj = sized_energy * 1e15
let sized_input_fj = sized_input * 1e15

* unsized delays from each input that changed, and supply energy
meas tran unsized_d1 trig v(ub) val=$&half rise=1 td=5n targ v(uy) val=$&half rise=1 td=5n >> measures.txt
meas tran unsized_d2 trig v(uc) val=$&half rise=1 td=5n targ v(uy) val=$&half rise=1 td=5n >> measures.txt
meas tran unsized_d3 trig v(ub) val=$&half fall=1 td=6n targ v(uy) val=$&half fall=1 td=6n >> measures.txt
meas tran unsized_d4 trig v(uc) val=$&half fall=1 td=6n targ v(uy) val=$&half fall=1 td=6n >> measures.txt
meas tran unsized_d5 trig v(ua) val=$&half rise=1 td=9n targ v(uy) val=$&half rise=1 td=9n >> measures.txt
meas tran unsized_d6 trig v(uc) val=$&half rise=1 td=9n targ v(uy) val=$&half rise=1 td=9n >> measures.txt
meas tran unsized_d7 trig v(ua) val=$&half fall=1 td=10n targ v(uy) val=$&half fall=1 td=10n >> measures.txt
meas tran unsized_d8 trig v(uc) val=$&half fall=1 td=10n targ v(uy) val=$&half fall=1 td=10n >> measures.txt
meas tran unsized_d9 trig v(ua) val=$&half rise=1 td=11n targ v(uy) val=$&half rise=1 td=11n >> measures.txt
meas tran unsized_d10 trig v(ub) val=$&half rise=1 td=11n targ v(uy) val=$&half rise=1 td=11n >> measures.txt
meas tran unsized_d11 trig v(ua) val=$&half fall=1 td=12n targ v(uy) val=$&half fall=1 td=12n >> measures.txt
meas tran unsized_d12 trig v(ub) val=$&half fall=1 td=12n targ v(uy) val=$&half fall=1 td=12n >> measures.txt
meas tran unsized_d13 trig v(ua) val=$&half rise=1 td=13n targ v(uy) val=$&half rise=1 td=13n >> measures.txt
meas tran unsized_d14 trig v(ub) val=$&half rise=1 td=13n targ v(uy) val=$&half rise=1 td=13n >> measures.txt
meas tran unsized_d15 trig v(uc) val=$&half rise=1 td=13n targ v(uy) val=$&half rise=1 td=13n >> measures.txt
meas tran unsized_d16 trig v(ua) val=$&half fall=1 td=14n targ v(uy) val=$&half fall=1 td=14n >> measures.txt
meas tran unsized_d17 trig v(ub) val=$&half fall=1 td=14n targ v(uy) val=$&half fall=1 td=14n >> measures.txt
meas tran unsized_d18 trig v(ub) val=$&half rise=1 td=17n targ v(uy) val=$&half rise=1 td=17n >> measures.txt
meas tran unsized_d19 trig v(ub) val=$&half fall=1 td=18n targ v(uy) val=$&half fall=1 td=18n >> measures.txt
meas tran unsized_d20 trig v(ua) val=$&half rise=1 td=21n targ v(uy) val=$&half rise=1 td=21n >> measures.txt
meas tran unsized_d21 trig v(ua) val=$&half fall=1 td=22n targ v(uy) val=$&half fall=1 td=22n >> measures.txt
meas tran unsized_d22 trig v(ua) val=$&half rise=1 td=23n targ v(uy) val=$&half rise=1 td=23n >> measures.txt
meas tran unsized_d23 trig v(ub) val=$&half rise=1 td=23n targ v(uy) val=$&half rise=1 td=23n >> measures.txt
meas tran unsized_d24 trig v(uc) val=$&half fall=1 td=23n targ v(uy) val=$&half rise=1 td=23n >> measures.txt
meas tran unsized_d25 trig v(ua) val=$&half fall=1 td=24n targ v(uy) val=$&half fall=1 td=24n >> measures.txt
meas tran unsized_d26 trig v(ub) val=$&half fall=1 td=24n targ v(uy) val=$&half fall=1 td=24n >> measures.txt
meas tran unsized_d27 trig v(uc) val=$&half rise=1 td=24n targ v(uy) val=$&half fall=1 td=24n >> measures.txt
meas tran unsized_d28 trig v(ua) val=$&half rise=1 td=25n targ v(uy) val=$&half rise=1 td=25n >> measures.txt
meas tran unsized_d29 trig v(ub) val=$&half rise=1 td=25n targ v(uy) val=$&half rise=1 td=25n >> measures.txt
meas tran unsized_d30 trig v(ua) val=$&half fall=1 td=26n targ v(uy) val=$&half fall=1 td=26n >> measures.txt
meas tran unsized_d31 trig v(uc) val=$&half fall=1 td=26n targ v(uy) val=$&half fall=1 td=26n >> measures.txt
meas tran unsized_d32 trig v(uc) val=$&half rise=1 td=27n targ v(uy) val=$&half rise=1 td=27n >> measures.txt
meas tran unsized_d33 trig v(uc) val=$&half fall=1 td=28n targ v(uy) val=$&half fall=1 td=28n >> measures.txt
meas tran unsized_d34 trig v(ua) val=$&half rise=1 td=31n targ v(uy) val=$&half rise=1 td=31n >> measures.txt
meas tran unsized_d35 trig v(ub) val=$&half fall=1 td=31n targ v(uy) val=$&half rise=1 td=31n >> measures.txt
meas tran unsized_d36 trig v(uc) val=$&half rise=1 td=31n targ v(uy) val=$&half rise=1 td=31n >> measures.txt
meas tran unsized_d37 trig v(ua) val=$&half fall=1 td=32n targ v(uy) val=$&half fall=1 td=32n >> measures.txt
meas tran unsized_d38 trig v(ub) val=$&half rise=1 td=32n targ v(uy) val=$&half fall=1 td=32n >> measures.txt
meas tran unsized_d39 trig v(uc) val=$&half fall=1 td=32n targ v(uy) val=$&half fall=1 td=32n >> measures.txt
meas tran unsized_d40 trig v(ua) val=$&half rise=1 td=33n targ v(uy) val=$&half rise=1 td=33n >> measures.txt
meas tran unsized_d41 trig v(ua) val=$&half fall=1 td=34n targ v(uy) val=$&half fall=1 td=34n >> measures.txt
meas tran unsized_d42 trig v(ua) val=$&half rise=1 td=35n targ v(uy) val=$&half rise=1 td=35n >> measures.txt
meas tran unsized_d43 trig v(uc) val=$&half rise=1 td=35n targ v(uy) val=$&half rise=1 td=35n >> measures.txt
meas tran unsized_d44 trig v(ua) val=$&half rise=1 td=37n targ v(uy) val=$&half fall=1 td=37n >> measures.txt
meas tran unsized_d45 trig v(ub) val=$&half fall=1 td=37n targ v(uy) val=$&half fall=1 td=37n >> measures.txt
meas tran unsized_d46 trig v(uc) val=$&half fall=1 td=37n targ v(uy) val=$&half fall=1 td=37n >> measures.txt
meas tran unsized_d47 trig v(ua) val=$&half fall=1 td=38n targ v(uy) val=$&half rise=1 td=38n >> measures.txt
meas tran unsized_d48 trig v(ub) val=$&half rise=1 td=38n targ v(uy) val=$&half rise=1 td=38n >> measures.txt
meas tran unsized_d49 trig v(uc) val=$&half rise=1 td=38n targ v(uy) val=$&half rise=1 td=38n >> measures.txt
meas tran unsized_d50 trig v(ub) val=$&half fall=1 td=44n targ v(uy) val=$&half fall=1 td=44n >> measures.txt
meas tran unsized_d51 trig v(uc) val=$&half fall=1 td=44n targ v(uy) val=$&half fall=1 td=44n >> measures.txt
meas tran unsized_d52 trig v(uc) val=$&half rise=1 td=45n targ v(uy) val=$&half rise=1 td=45n >> measures.txt
meas tran unsized_d53 trig v(uc) val=$&half fall=1 td=46n targ v(uy) val=$&half fall=1 td=46n >> measures.txt
meas tran unsized_d54 trig v(ub) val=$&half rise=1 td=47n targ v(uy) val=$&half rise=1 td=47n >> measures.txt
meas tran unsized_d55 trig v(ub) val=$&half fall=1 td=48n targ v(uy) val=$&half fall=1 td=48n >> measures.txt
meas tran unsized_d56 trig v(ub) val=$&half rise=1 td=49n targ v(uy) val=$&half rise=1 td=49n >> measures.txt
meas tran unsized_d57 trig v(uc) val=$&half rise=1 td=49n targ v(uy) val=$&half rise=1 td=49n >> measures.txt
meas tran unsized_d58 trig v(ua) val=$&half fall=1 td=56n targ v(uy) val=$&half fall=1 td=56n >> measures.txt
meas tran unsized_d59 trig v(ub) val=$&half fall=1 td=56n targ v(uy) val=$&half fall=1 td=56n >> measures.txt
meas tran unsized_d60 trig v(uc) val=$&half fall=1 td=56n targ v(uy) val=$&half fall=1 td=56n >> measures.txt
compose unsized_delays values unsized_d1 unsized_d2 unsized_d3 unsized_d4 unsized_d5 unsized_d6 unsized_d7 unsized_d8 unsized_d9 unsized_d10 unsized_d11 unsized_d12 unsized_d13 unsized_d14 unsized_d15 unsized_d16 unsized_d17 unsized_d18 unsized_d19 unsized_d20 unsized_d21 unsized_d22 unsized_d23 unsized_d24 unsized_d25 unsized_d26 unsized_d27 unsized_d28 unsized_d29 unsized_d30 unsized_d31 unsized_d32 unsized_d33 unsized_d34 unsized_d35 unsized_d36 unsized_d37 unsized_d38 unsized_d39 unsized_d40 unsized_d41 unsized_d42 unsized_d43 unsized_d44 unsized_d45 unsized_d46 unsized_d47 unsized_d48 unsized_d49 unsized_d50 unsized_d51 unsized_d52 unsized_d53 unsized_d54 unsized_d55 unsized_d56 unsized_d57 unsized_d58 unsized_d59 unsized_d60
let unsized_delay = vecmax(unsized_delays)
let unsized_supply = -v(unsized_vdd) * i(vunsized)
meas tran unsized_total integ unsized_supply from=1n to=57n >> measures.txt
let unsized_power = unsized_total / 56e-9
let unsized_energy = unsized_total / 56
let unsized_cell_pdp = unsized_power * unsized_delay
let unsized_in_supply = -v(unsized_in_vdd) * i(vunsized_in)
meas tran unsized_in_total integ unsized_in_supply from=1n to=57n >> measures.txt
let unsized_input = (unsized_in_total - bare_total) / 56
let unsized_pdp = (unsized_total + unsized_in_total - bare_total) / 56e-9 * unsized_delay
let unsized_power_uw = unsized_power * 1e6
let unsized_delay_ps = unsized_delay * 1e12
let unsized_pdp_fj = unsized_pdp * 1e15
let unsized_cell_pdp_fj = unsized_cell_pdp * 1e15
let unsized_energy_fj = unsized_energy * 1e15
let unsized_input_fj = unsized_input * 1e15
let pdp_ratio = sized_pdp / unsized_pdp
let cell_pdp_ratio = sized_cell_pdp / unsized_cell_pdp

echo "sized_power_uw = $&sized_power_uw"
echo "sized_delay_ps = $&sized_delay_ps"
echo "sized_pdp_fj = $&sized_pdp_fj"
echo "sized_energy_fj = $&sized_energy_fj"
echo "sized_input_fj = $&sized_input_fj"
echo "sized_cell_pdp_fj = $&sized_cell_pdp_fj"
echo "unsized_power_uw = $&unsized_power_uw"
echo "unsized_delay_ps = $&unsized_delay_ps"
echo "unsized_pdp_fj = $&unsized_pdp_fj"
echo "unsized_energy_fj = $&unsized_energy_fj"
echo "unsized_input_fj = $&unsized_input_fj"
echo "unsized_cell_pdp_fj = $&unsized_cell_pdp_fj"
echo "pdp_ratio = $&pdp_ratio"
echo "cell_pdp_ratio = $&cell_pdp_ratio"
.endc
.end
