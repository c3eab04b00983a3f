FA_X1 and the kit full adder, energy and FO4 delay
* written by python3 benches/energy.py energy_fa

* supplies
vdrive drive 0 {vdd}
vload load 0 {vdd}
vfuma fuma_vdd 0 {vdd}
vkit kit_vdd 0 {vdd}
vfuma_in fuma_in_vdd 0 {vdd}
vkit_in kit_in_vdd 0 {vdd}
vbare bare_vdd 0 {vdd}

* input vectors (A B CI), one each 1 ns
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
vci ci 0 pwl(0 0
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
xfa1 a fa1 drive 0 INV_X1
xfa2 fa1 fa fuma_in_vdd 0 INV_X1
xfb1 b fb1 drive 0 INV_X1
xfb2 fb1 fb fuma_in_vdd 0 INV_X1
xfci1 ci fci1 drive 0 INV_X1
xfci2 fci1 fci fuma_in_vdd 0 INV_X1
xka1 a ka1 drive 0 INV_X1
xka2 ka1 ka kit_in_vdd 0 INV_X1
xkb1 b kb1 drive 0 INV_X1
xkb2 kb1 kb kit_in_vdd 0 INV_X1
xkci1 ci kci1 drive 0 INV_X1
xkci2 kci1 kci kit_in_vdd 0 INV_X1
xba1 a ba1 drive 0 INV_X1
xba2 ba1 ba bare_vdd 0 INV_X1
xbb1 b bb1 drive 0 INV_X1
xbb2 bb1 bb bare_vdd 0 INV_X1
xbci1 ci bci1 drive 0 INV_X1
xbci2 bci1 bci bare_vdd 0 INV_X1

* cells
xfuma fa fb fci fs fco fuma_vdd 0 FA_X1
xkit1 kg ka kci kit_vdd 0 sg13g2_and2_1
xkit2 kx ka kci kit_vdd 0 sg13g2_xor2_1
xkit3 kco kb kx kg kit_vdd 0 sg13g2_a21o_1
xkit4 ks kb kx kit_vdd 0 sg13g2_xor2_1

* 4 INV_X1 loads on each output
xfs1 fs fs1 load 0 INV_X1
xfs2 fs fs2 load 0 INV_X1
xfs3 fs fs3 load 0 INV_X1
xfs4 fs fs4 load 0 INV_X1
xfco1 fco fco1 load 0 INV_X1
xfco2 fco fco2 load 0 INV_X1
xfco3 fco fco3 load 0 INV_X1
xfco4 fco fco4 load 0 INV_X1
xks1 ks ks1 load 0 INV_X1
xks2 ks ks2 load 0 INV_X1
xks3 ks ks3 load 0 INV_X1
xks4 ks ks4 load 0 INV_X1
xkco1 kco kco1 load 0 INV_X1
xkco2 kco kco2 load 0 INV_X1
xkco3 kco kco3 load 0 INV_X1
xkco4 kco kco4 load 0 INV_X1

.control
tran 5p 57n
let half = 0.5 * v(drive)[0]
let bare_supply = -v(bare_vdd) * i(vbare)
meas tran bare_total integ bare_supply from=1n to=57n > measures.txt

* fuma delays from each input that changed, and supply energy
meas tran fuma_d1 trig v(fci) val=$&half rise=1 td=1n targ v(fs) val=$&half rise=1 td=1n >> measures.txt
meas tran fuma_d2 trig v(fci) val=$&half fall=1 td=2n targ v(fs) val=$&half fall=1 td=2n >> measures.txt
meas tran fuma_d3 trig v(fb) val=$&half rise=1 td=3n targ v(fs) val=$&half rise=1 td=3n >> measures.txt
meas tran fuma_d4 trig v(fb) val=$&half fall=1 td=4n targ v(fs) val=$&half fall=1 td=4n >> measures.txt
meas tran fuma_d5 trig v(fb) val=$&half rise=1 td=5n targ v(fco) val=$&half rise=1 td=5n >> measures.txt
meas tran fuma_d6 trig v(fci) val=$&half rise=1 td=5n targ v(fco) val=$&half rise=1 td=5n >> measures.txt
meas tran fuma_d7 trig v(fb) val=$&half fall=1 td=6n targ v(fco) val=$&half fall=1 td=6n >> measures.txt
meas tran fuma_d8 trig v(fci) val=$&half fall=1 td=6n targ v(fco) val=$&half fall=1 td=6n >> measures.txt
meas tran fuma_d9 trig v(fa) val=$&half rise=1 td=7n targ v(fs) val=$&half rise=1 td=7n >> measures.txt
meas tran fuma_d10 trig v(fa) val=$&half fall=1 td=8n targ v(fs) val=$&half fall=1 td=8n >> measures.txt
meas tran fuma_d11 trig v(fa) val=$&half rise=1 td=9n targ v(fco) val=$&half rise=1 td=9n >> measures.txt
meas tran fuma_d12 trig v(fci) val=$&half rise=1 td=9n targ v(fco) val=$&half rise=1 td=9n >> measures.txt
meas tran fuma_d13 trig v(fa) val=$&half fall=1 td=10n targ v(fco) val=$&half fall=1 td=10n >> measures.txt
meas tran fuma_d14 trig v(fci) val=$&half fall=1 td=10n targ v(fco) val=$&half fall=1 td=10n >> measures.txt
meas tran fuma_d15 trig v(fa) val=$&half rise=1 td=11n targ v(fco) val=$&half rise=1 td=11n >> measures.txt
meas tran fuma_d16 trig v(fb) val=$&half rise=1 td=11n targ v(fco) val=$&half rise=1 td=11n >> measures.txt
meas tran fuma_d17 trig v(fa) val=$&half fall=1 td=12n targ v(fco) val=$&half fall=1 td=12n >> measures.txt
meas tran fuma_d18 trig v(fb) val=$&half fall=1 td=12n targ v(fco) val=$&half fall=1 td=12n >> measures.txt
meas tran fuma_d19 trig v(fa) val=$&half rise=1 td=13n targ v(fs) val=$&half rise=1 td=13n >> measures.txt
meas tran fuma_d20 trig v(fb) val=$&half rise=1 td=13n targ v(fs) val=$&half rise=1 td=13n >> measures.txt
meas tran fuma_d21 trig v(fci) val=$&half rise=1 td=13n targ v(fs) val=$&half rise=1 td=13n >> measures.txt
meas tran fuma_d22 trig v(fa) val=$&half rise=1 td=13n targ v(fco) val=$&half rise=1 td=13n >> measures.txt
meas tran fuma_d23 trig v(fb) val=$&half rise=1 td=13n targ v(fco) val=$&half rise=1 td=13n >> measures.txt
meas tran fuma_d24 trig v(fci) val=$&half rise=1 td=13n targ v(fco) val=$&half rise=1 td=13n >> measures.txt
meas tran fuma_d25 trig v(fa) val=$&half fall=1 td=14n targ v(fco) val=$&half fall=1 td=14n >> measures.txt
meas tran fuma_d26 trig v(fb) val=$&half fall=1 td=14n targ v(fco) val=$&half fall=1 td=14n >> measures.txt
meas tran fuma_d27 trig v(fb) val=$&half rise=1 td=17n targ v(fs) val=$&half fall=1 td=17n >> measures.txt
meas tran fuma_d28 trig v(fb) val=$&half rise=1 td=17n targ v(fco) val=$&half rise=1 td=17n >> measures.txt
meas tran fuma_d29 trig v(fb) val=$&half fall=1 td=18n targ v(fs) val=$&half rise=1 td=18n >> measures.txt
meas tran fuma_d30 trig v(fb) val=$&half fall=1 td=18n targ v(fco) val=$&half fall=1 td=18n >> measures.txt
meas tran fuma_d31 trig v(fa) val=$&half rise=1 td=21n targ v(fs) val=$&half fall=1 td=21n >> measures.txt
meas tran fuma_d32 trig v(fa) val=$&half rise=1 td=21n targ v(fco) val=$&half rise=1 td=21n >> measures.txt
meas tran fuma_d33 trig v(fa) val=$&half fall=1 td=22n targ v(fs) val=$&half rise=1 td=22n >> measures.txt
meas tran fuma_d34 trig v(fa) val=$&half fall=1 td=22n targ v(fco) val=$&half fall=1 td=22n >> measures.txt
meas tran fuma_d35 trig v(fa) val=$&half rise=1 td=23n targ v(fs) val=$&half fall=1 td=23n >> measures.txt
meas tran fuma_d36 trig v(fb) val=$&half rise=1 td=23n targ v(fs) val=$&half fall=1 td=23n >> measures.txt
meas tran fuma_d37 trig v(fci) val=$&half fall=1 td=23n targ v(fs) val=$&half fall=1 td=23n >> measures.txt
meas tran fuma_d38 trig v(fa) val=$&half rise=1 td=23n targ v(fco) val=$&half rise=1 td=23n >> measures.txt
meas tran fuma_d39 trig v(fb) val=$&half rise=1 td=23n targ v(fco) val=$&half rise=1 td=23n >> measures.txt
meas tran fuma_d40 trig v(fci) val=$&half fall=1 td=23n targ v(fco) val=$&half rise=1 td=23n >> measures.txt
meas tran fuma_d41 trig v(fa) val=$&half fall=1 td=24n targ v(fs) val=$&half rise=1 td=24n >> measures.txt
meas tran fuma_d42 trig v(fb) val=$&half fall=1 td=24n targ v(fs) val=$&half rise=1 td=24n >> measures.txt
meas tran fuma_d43 trig v(fci) val=$&half rise=1 td=24n targ v(fs) val=$&half rise=1 td=24n >> measures.txt
meas tran fuma_d44 trig v(fa) val=$&half fall=1 td=24n targ v(fco) val=$&half fall=1 td=24n >> measures.txt
meas tran fuma_d45 trig v(fb) val=$&half fall=1 td=24n targ v(fco) val=$&half fall=1 td=24n >> measures.txt
meas tran fuma_d46 trig v(fci) val=$&half rise=1 td=24n targ v(fco) val=$&half fall=1 td=24n >> measures.txt
meas tran fuma_d47 trig v(fa) val=$&half rise=1 td=25n targ v(fco) val=$&half rise=1 td=25n >> measures.txt
meas tran fuma_d48 trig v(fb) val=$&half rise=1 td=25n targ v(fco) val=$&half rise=1 td=25n >> measures.txt
meas tran fuma_d49 trig v(fa) val=$&half fall=1 td=26n targ v(fco) val=$&half fall=1 td=26n >> measures.txt
meas tran fuma_d50 trig v(fci) val=$&half fall=1 td=26n targ v(fco) val=$&half fall=1 td=26n >> measures.txt
meas tran fuma_d51 trig v(fci) val=$&half rise=1 td=27n targ v(fs) val=$&half fall=1 td=27n >> measures.txt
meas tran fuma_d52 trig v(fci) val=$&half rise=1 td=27n targ v(fco) val=$&half rise=1 td=27n >> measures.txt
meas tran fuma_d53 trig v(fci) val=$&half fall=1 td=28n targ v(fs) val=$&half rise=1 td=28n >> measures.txt
meas tran fuma_d54 trig v(fci) val=$&half fall=1 td=28n targ v(fco) val=$&half fall=1 td=28n >> measures.txt
meas tran fuma_d55 trig v(fa) val=$&half rise=1 td=31n targ v(fs) val=$&half fall=1 td=31n >> measures.txt
meas tran fuma_d56 trig v(fb) val=$&half fall=1 td=31n targ v(fs) val=$&half fall=1 td=31n >> measures.txt
meas tran fuma_d57 trig v(fci) val=$&half rise=1 td=31n targ v(fs) val=$&half fall=1 td=31n >> measures.txt
meas tran fuma_d58 trig v(fa) val=$&half rise=1 td=31n targ v(fco) val=$&half rise=1 td=31n >> measures.txt
meas tran fuma_d59 trig v(fb) val=$&half fall=1 td=31n targ v(fco) val=$&half rise=1 td=31n >> measures.txt
meas tran fuma_d60 trig v(fci) val=$&half rise=1 td=31n targ v(fco) val=$&half rise=1 td=31n >> measures.txt
meas tran fuma_d61 trig v(fa) val=$&half fall=1 td=32n targ v(fs) val=$&half rise=1 td=32n >> measures.txt
meas tran fuma_d62 trig v(fb) val=$&half rise=1 td=32n targ v(fs) val=$&half rise=1 td=32n >> measures.txt
meas tran fuma_d63 trig v(fci) val=$&half fall=1 td=32n targ v(fs) val=$&half rise=1 td=32n >> measures.txt
meas tran fuma_d64 trig v(fa) val=$&half fall=1 td=32n targ v(fco) val=$&half fall=1 td=32n >> measures.txt
meas tran fuma_d65 trig v(fb) val=$&half rise=1 td=32n targ v(fco) val=$&half fall=1 td=32n >> measures.txt
meas tran fuma_d66 trig v(fci) val=$&half fall=1 td=32n targ v(fco) val=$&half fall=1 td=32n >> measures.txt
meas tran fuma_d67 trig v(fa) val=$&half rise=1 td=33n targ v(fs) val=$&half fall=1 td=33n >> measures.txt
meas tran fuma_d68 trig v(fa) val=$&half rise=1 td=33n targ v(fco) val=$&half rise=1 td=33n >> measures.txt
meas tran fuma_d69 trig v(fa) val=$&half fall=1 td=34n targ v(fs) val=$&half rise=1 td=34n >> measures.txt
meas tran fuma_d70 trig v(fa) val=$&half fall=1 td=34n targ v(fco) val=$&half fall=1 td=34n >> measures.txt
meas tran fuma_d71 trig v(fa) val=$&half rise=1 td=35n targ v(fco) val=$&half rise=1 td=35n >> measures.txt
meas tran fuma_d72 trig v(fci) val=$&half rise=1 td=35n targ v(fco) val=$&half rise=1 td=35n >> measures.txt
meas tran fuma_d73 trig v(fa) val=$&half fall=1 td=36n targ v(fs) val=$&half fall=1 td=36n >> measures.txt
meas tran fuma_d74 trig v(fa) val=$&half rise=1 td=37n targ v(fs) val=$&half rise=1 td=37n >> measures.txt
meas tran fuma_d75 trig v(fb) val=$&half fall=1 td=37n targ v(fs) val=$&half rise=1 td=37n >> measures.txt
meas tran fuma_d76 trig v(fci) val=$&half fall=1 td=37n targ v(fs) val=$&half rise=1 td=37n >> measures.txt
meas tran fuma_d77 trig v(fa) val=$&half rise=1 td=37n targ v(fco) val=$&half fall=1 td=37n >> measures.txt
meas tran fuma_d78 trig v(fb) val=$&half fall=1 td=37n targ v(fco) val=$&half fall=1 td=37n >> measures.txt
meas tran fuma_d79 trig v(fci) val=$&half fall=1 td=37n targ v(fco) val=$&half fall=1 td=37n >> measures.txt
meas tran fuma_d80 trig v(fa) val=$&half fall=1 td=38n targ v(fs) val=$&half fall=1 td=38n >> measures.txt
meas tran fuma_d81 trig v(fb) val=$&half rise=1 td=38n targ v(fs) val=$&half fall=1 td=38n >> measures.txt
meas tran fuma_d82 trig v(fci) val=$&half rise=1 td=38n targ v(fs) val=$&half fall=1 td=38n >> measures.txt
meas tran fuma_d83 trig v(fa) val=$&half fall=1 td=38n targ v(fco) val=$&half rise=1 td=38n >> measures.txt
meas tran fuma_d84 trig v(fb) val=$&half rise=1 td=38n targ v(fco) val=$&half rise=1 td=38n >> measures.txt
meas tran fuma_d85 trig v(fci) val=$&half rise=1 td=38n targ v(fco) val=$&half rise=1 td=38n >> measures.txt
meas tran fuma_d86 trig v(fa) val=$&half rise=1 td=43n targ v(fs) val=$&half rise=1 td=43n >> measures.txt
meas tran fuma_d87 trig v(fb) val=$&half fall=1 td=44n targ v(fco) val=$&half fall=1 td=44n >> measures.txt
meas tran fuma_d88 trig v(fci) val=$&half fall=1 td=44n targ v(fco) val=$&half fall=1 td=44n >> measures.txt
meas tran fuma_d89 trig v(fci) val=$&half rise=1 td=45n targ v(fs) val=$&half fall=1 td=45n >> measures.txt
meas tran fuma_d90 trig v(fci) val=$&half rise=1 td=45n targ v(fco) val=$&half rise=1 td=45n >> measures.txt
meas tran fuma_d91 trig v(fci) val=$&half fall=1 td=46n targ v(fs) val=$&half rise=1 td=46n >> measures.txt
meas tran fuma_d92 trig v(fci) val=$&half fall=1 td=46n targ v(fco) val=$&half fall=1 td=46n >> measures.txt
meas tran fuma_d93 trig v(fb) val=$&half rise=1 td=47n targ v(fs) val=$&half fall=1 td=47n >> measures.txt
meas tran fuma_d94 trig v(fb) val=$&half rise=1 td=47n targ v(fco) val=$&half rise=1 td=47n >> measures.txt
meas tran fuma_d95 trig v(fb) val=$&half fall=1 td=48n targ v(fs) val=$&half rise=1 td=48n >> measures.txt
meas tran fuma_d96 trig v(fb) val=$&half fall=1 td=48n targ v(fco) val=$&half fall=1 td=48n >> measures.txt
meas tran fuma_d97 trig v(fb) val=$&half rise=1 td=49n targ v(fco) val=$&half rise=1 td=49n >> measures.txt
meas tran fuma_d98 trig v(fci) val=$&half rise=1 td=49n targ v(fco) val=$&half rise=1 td=49n >> measures.txt
meas tran fuma_d99 trig v(fb) val=$&half fall=1 td=50n targ v(fs) val=$&half fall=1 td=50n >> measures.txt
meas tran fuma_d100 trig v(fb) val=$&half rise=1 td=53n targ v(fs) val=$&half rise=1 td=53n >> measures.txt
meas tran fuma_d101 trig v(fci) val=$&half fall=1 td=54n targ v(fs) val=$&half fall=1 td=54n >> measures.txt
meas tran fuma_d102 trig v(fci) val=$&half rise=1 td=55n targ v(fs) val=$&half rise=1 td=55n >> measures.txt
meas tran fuma_d103 trig v(fa) val=$&half fall=1 td=56n targ v(fs) val=$&half fall=1 td=56n >> measures.txt
meas tran fuma_d104 trig v(fb) val=$&half fall=1 td=56n targ v(fs) val=$&half fall=1 td=56n >> measures.txt
meas tran fuma_d105 trig v(fci) val=$&half fall=1 td=56n targ v(fs) val=$&half fall=1 td=56n >> measures.txt
meas tran fuma_d106 trig v(fa) val=$&half fall=1 td=56n targ v(fco) val=$&half fall=1 td=56n >> measures.txt
meas tran fuma_d107 trig v(fb) val=$&half fall=1 td=56n targ v(fco) val=$&half fall=1 td=56n >> measures.txt
meas tran fuma_d108 trig v(fci) val=$&half fall=1 td=56n targ v(fco) val=$&half fall=1 td=56n >> measures.txt
compose fuma_delays values fuma_d1 fuma_d2 fuma_d3 fuma_d4 fuma_d5 fuma_d6 fuma_d7 fuma_d8 fuma_d9 fuma_d10 fuma_d11 fuma_d12 fuma_d13 fuma_d14 fuma_d15 fuma_d16 fuma_d17 fuma_d18 fuma_d19 fuma_d20 fuma_d21 fuma_d22 fuma_d23 fuma_d24 fuma_d25 fuma_d26 fuma_d27 fuma_d28 fuma_d29 fuma_d30 fuma_d31 fuma_d32 fuma_d33 fuma_d34 fuma_d35 fuma_d36 fuma_d37 fuma_d38 fuma_d39 fuma_d40 fuma_d41 fuma_d42 fuma_d43 fuma_d44 fuma_d45 fuma_d46 fuma_d47 fuma_d48 fuma_d49 fuma_d50 fuma_d51 fuma_d52 fuma_d53 fuma_d54 fuma_d55 fuma_d56 fuma_d57 fuma_d58 fuma_d59 fuma_d60 fuma_d61 fuma_d62 fuma_d63 fuma_d64 fuma_d65 fuma_d66 fuma_d67 fuma_d68 fuma_d69 fuma_d70 fuma_d71 fuma_d72 fuma_d73 fuma_d74 fuma_d75 fuma_d76 fuma_d77 fuma_d78 fuma_d79 fuma_d80 fuma_d81 fuma_d82 fuma_d83 fuma_d84 fuma_d85 fuma_d86 fuma_d87 fuma_d88 fuma_d89 fuma_d90 fuma_d91 fuma_d92 fuma_d93 fuma_d94 fuma_d95 fuma_d96 fuma_d97 fuma_d98 fuma_d99 fuma_d100 fuma_d101 fuma_d102 fuma_d103 fuma_d104 fuma_d105 fuma_d106 fuma_d107 fuma_d108
let fuma_delay = vecmax(fuma_delays)
let fuma_supply = -v(fuma_vdd) * i(vfuma)
meas tran fuma_total integ fuma_supply from=1n to=57n >> measures.txt
let fuma_power = fuma_total / 56e-9
let fuma_energy = fuma_total / 56
let fuma_cell_pdp = fuma_power * fuma_delay
let fuma_in_supply = -v(fuma_in_vdd) * i(vfuma_in)
meas tran fuma_in_total integ fuma_in_supply from=1n to=57n >> measures.txt
let fuma_input = (fuma_in_total - bare_total) / 56
let fuma_pdp = (fuma_total + fuma_in_total - bare_total) / 56e-9 * fuma_delay
let fuma_power_uw = fuma_power * 1e6
let fuma_delay_ps = fuma_delay * 1e12
let fuma_pdp_fj = fuma_pdp * 1e15
let fuma_cell_pdp_fj = fuma_cell_pdp * 1e15
let fuma_energy_fj = fuma_energy * 1e15
let fuma_input_fj = fuma_input * 1e15

* kit delays from each input that changed, and supply energy
meas tran kit_d1 trig v(kci) val=$&half rise=1 td=1n targ v(ks) val=$&half rise=1 td=1n >> measures.txt
meas tran kit_d2 trig v(kci) val=$&half fall=1 td=2n targ v(ks) val=$&half fall=1 td=2n >> measures.txt
meas tran kit_d3 trig v(kb) val=$&half rise=1 td=3n targ v(ks) val=$&half rise=1 td=3n >> measures.txt
meas tran kit_d4 trig v(kb) val=$&half fall=1 td=4n targ v(ks) val=$&half fall=1 td=4n >> measures.txt
meas tran kit_d5 trig v(kb) val=$&half rise=1 td=5n targ v(kco) val=$&half rise=1 td=5n >> measures.txt
meas tran kit_d6 trig v(kci) val=$&half rise=1 td=5n targ v(kco) val=$&half rise=1 td=5n >> measures.txt
meas tran kit_d7 trig v(kb) val=$&half fall=1 td=6n targ v(kco) val=$&half fall=1 td=6n >> measures.txt
meas tran kit_d8 trig v(kci) val=$&half fall=1 td=6n targ v(kco) val=$&half fall=1 td=6n >> measures.txt
meas tran kit_d9 trig v(ka) val=$&half rise=1 td=7n targ v(ks) val=$&half rise=1 td=7n >> measures.txt
meas tran kit_d10 trig v(ka) val=$&half fall=1 td=8n targ v(ks) val=$&half fall=1 td=8n >> measures.txt
meas tran kit_d11 trig v(ka) val=$&half rise=1 td=9n targ v(kco) val=$&half rise=1 td=9n >> measures.txt
meas tran kit_d12 trig v(kci) val=$&half rise=1 td=9n targ v(kco) val=$&half rise=1 td=9n >> measures.txt
meas tran kit_d13 trig v(ka) val=$&half fall=1 td=10n targ v(kco) val=$&half fall=1 td=10n >> measures.txt
meas tran kit_d14 trig v(kci) val=$&half fall=1 td=10n targ v(kco) val=$&half fall=1 td=10n >> measures.txt
meas tran kit_d15 trig v(ka) val=$&half rise=1 td=11n targ v(kco) val=$&half rise=1 td=11n >> measures.txt
meas tran kit_d16 trig v(kb) val=$&half rise=1 td=11n targ v(kco) val=$&half rise=1 td=11n >> measures.txt
meas tran kit_d17 trig v(ka) val=$&half fall=1 td=12n targ v(kco) val=$&half fall=1 td=12n >> measures.txt
meas tran kit_d18 trig v(kb) val=$&half fall=1 td=12n targ v(kco) val=$&half fall=1 td=12n >> measures.txt
meas tran kit_d19 trig v(ka) val=$&half rise=1 td=13n targ v(ks) val=$&half rise=1 td=13n >> measures.txt
meas tran kit_d20 trig v(kb) val=$&half rise=1 td=13n targ v(ks) val=$&half rise=1 td=13n >> measures.txt
meas tran kit_d21 trig v(kci) val=$&half rise=1 td=13n targ v(ks) val=$&half rise=1 td=13n >> measures.txt
meas tran kit_d22 trig v(ka) val=$&half rise=1 td=13n targ v(kco) val=$&half rise=1 td=13n >> measures.txt
meas tran kit_d23 trig v(kb) val=$&half rise=1 td=13n targ v(kco) val=$&half rise=1 td=13n >> measures.txt
meas tran kit_d24 trig v(kci) val=$&half rise=1 td=13n targ v(kco) val=$&half rise=1 td=13n >> measures.txt
meas tran kit_d25 trig v(ka) val=$&half fall=1 td=14n targ v(kco) val=$&half fall=1 td=14n >> measures.txt
meas tran kit_d26 trig v(kb) val=$&half fall=1 td=14n targ v(kco) val=$&half fall=1 td=14n >> measures.txt
meas tran kit_d27 trig v(kb) val=$&half rise=1 td=17n targ v(ks) val=$&half fall=1 td=17n >> measures.txt
meas tran kit_d28 trig v(kb) val=$&half rise=1 td=17n targ v(kco) val=$&half rise=1 td=17n >> measures.txt
meas tran kit_d29 trig v(kb) val=$&half fall=1 td=18n targ v(ks) val=$&half rise=1 td=18n >> measures.txt
meas tran kit_d30 trig v(kb) val=$&half fall=1 td=18n targ v(kco) val=$&half fall=1 td=18n >> measures.txt
meas tran kit_d31 trig v(ka) val=$&half rise=1 td=21n targ v(ks) val=$&half fall=1 td=21n >> measures.txt
meas tran kit_d32 trig v(ka) val=$&half rise=1 td=21n targ v(kco) val=$&half rise=1 td=21n >> measures.txt
meas tran kit_d33 trig v(ka) val=$&half fall=1 td=22n targ v(ks) val=$&half rise=1 td=22n >> measures.txt
meas tran kit_d34 trig v(ka) val=$&half fall=1 td=22n targ v(kco) val=$&half fall=1 td=22n >> measures.txt
meas tran kit_d35 trig v(ka) val=$&half rise=1 td=23n targ v(ks) val=$&half fall=1 td=23n >> measures.txt
meas tran kit_d36 trig v(kb) val=$&half rise=1 td=23n targ v(ks) val=$&half fall=1 td=23n >> measures.txt
meas tran kit_d37 trig v(kci) val=$&half fall=1 td=23n targ v(ks) val=$&half fall=1 td=23n >> measures.txt
meas tran kit_d38 trig v(ka) val=$&half rise=1 td=23n targ v(kco) val=$&half rise=1 td=23n >> measures.txt
meas tran kit_d39 trig v(kb) val=$&half rise=1 td=23n targ v(kco) val=$&half rise=1 td=23n >> measures.txt
meas tran kit_d40 trig v(kci) val=$&half fall=1 td=23n targ v(kco) val=$&half rise=1 td=23n >> measures.txt
meas tran kit_d41 trig v(ka) val=$&half fall=1 td=24n targ v(ks) val=$&half rise=1 td=24n >> measures.txt
meas tran kit_d42 trig v(kb) val=$&half fall=1 td=24n targ v(ks) val=$&half rise=1 td=24n >> measures.txt
meas tran kit_d43 trig v(kci) val=$&half rise=1 td=24n targ v(ks) val=$&half rise=1 td=24n >> measures.txt
meas tran kit_d44 trig v(ka) val=$&half fall=1 td=24n targ v(kco) val=$&half fall=1 td=24n >> measures.txt
meas tran kit_d45 trig v(kb) val=$&half fall=1 td=24n targ v(kco) val=$&half fall=1 td=24n >> measures.txt
meas tran kit_d46 trig v(kci) val=$&half rise=1 td=24n targ v(kco) val=$&half fall=1 td=24n >> measures.txt
meas tran kit_d47 trig v(ka) val=$&half rise=1 td=25n targ v(kco) val=$&half rise=1 td=25n >> measures.txt
meas tran kit_d48 trig v(kb) val=$&half rise=1 td=25n targ v(kco) val=$&half rise=1 td=25n >> measures.txt
meas tran kit_d49 trig v(ka) val=$&half fall=1 td=26n targ v(kco) val=$&half fall=1 td=26n >> measures.txt
meas tran kit_d50 trig v(kci) val=$&half fall=1 td=26n targ v(kco) val=$&half fall=1 td=26n >> measures.txt
meas tran kit_d51 trig v(kci) val=$&half rise=1 td=27n targ v(ks) val=$&half fall=1 td=27n >> measures.txt
meas tran kit_d52 trig v(kci) val=$&half rise=1 td=27n targ v(kco) val=$&half rise=1 td=27n >> measures.txt
meas tran kit_d53 trig v(kci) val=$&half fall=1 td=28n targ v(ks) val=$&half rise=1 td=28n >> measures.txt
meas tran kit_d54 trig v(kci) val=$&half fall=1 td=28n targ v(kco) val=$&half fall=1 td=28n >> measures.txt
meas tran kit_d55 trig v(ka) val=$&half rise=1 td=31n targ v(ks) val=$&half fall=1 td=31n >> measures.txt
meas tran kit_d56 trig v(kb) val=$&half fall=1 td=31n targ v(ks) val=$&half fall=1 td=31n >> measures.txt
meas tran kit_d57 trig v(kci) val=$&half rise=1 td=31n targ v(ks) val=$&half fall=1 td=31n >> measures.txt
meas tran kit_d58 trig v(ka) val=$&half rise=1 td=31n targ v(kco) val=$&half rise=1 td=31n >> measures.txt
meas tran kit_d59 trig v(kb) val=$&half fall=1 td=31n targ v(kco) val=$&half rise=1 td=31n >> measures.txt
meas tran kit_d60 trig v(kci) val=$&half rise=1 td=31n targ v(kco) val=$&half rise=1 td=31n >> measures.txt
meas tran kit_d61 trig v(ka) val=$&half fall=1 td=32n targ v(ks) val=$&half rise=1 td=32n >> measures.txt
meas tran kit_d62 trig v(kb) val=$&half rise=1 td=32n targ v(ks) val=$&half rise=1 td=32n >> measures.txt
meas tran kit_d63 trig v(kci) val=$&half fall=1 td=32n targ v(ks) val=$&half rise=1 td=32n >> measures.txt
meas tran kit_d64 trig v(ka) val=$&half fall=1 td=32n targ v(kco) val=$&half fall=1 td=32n >> measures.txt
meas tran kit_d65 trig v(kb) val=$&half rise=1 td=32n targ v(kco) val=$&half fall=1 td=32n >> measures.txt
meas tran kit_d66 trig v(kci) val=$&half fall=1 td=32n targ v(kco) val=$&half fall=1 td=32n >> measures.txt
meas tran kit_d67 trig v(ka) val=$&half rise=1 td=33n targ v(ks) val=$&half fall=1 td=33n >> measures.txt
meas tran kit_d68 trig v(ka) val=$&half rise=1 td=33n targ v(kco) val=$&half rise=1 td=33n >> measures.txt
meas tran kit_d69 trig v(ka) val=$&half fall=1 td=34n targ v(ks) val=$&half rise=1 td=34n >> measures.txt
meas tran kit_d70 trig v(ka) val=$&half fall=1 td=34n targ v(kco) val=$&half fall=1 td=34n >> measures.txt
meas tran kit_d71 trig v(ka) val=$&half rise=1 td=35n targ v(kco) val=$&half rise=1 td=35n >> measures.txt
meas tran kit_d72 trig v(kci) val=$&half rise=1 td=35n targ v(kco) val=$&half rise=1 td=35n >> measures.txt
meas tran kit_d73 trig v(ka) val=$&half fall=1 td=36n targ v(ks) val=$&half fall=1 td=36n >> measures.txt
meas tran kit_d74 trig v(ka) val=$&half rise=1 td=37n targ v(ks) val=$&half rise=1 td=37n >> measures.txt
meas tran kit_d75 trig v(kb) val=$&half fall=1 td=37n targ v(ks) val=$&half rise=1 td=37n >> measures.txt
meas tran kit_d76 trig v(kci) val=$&half fall=1 td=37n targ v(ks) val=$&half rise=1 td=37n >> measures.txt
meas tran kit_d77 trig v(ka) val=$&half rise=1 td=37n targ v(kco) val=$&half fall=1 td=37n >> measures.txt
meas tran kit_d78 trig v(kb) val=$&half fall=1 td=37n targ v(kco) val=$&half fall=1 td=37n >> measures.txt
meas tran kit_d79 trig v(kci) val=$&half fall=1 td=37n targ v(kco) val=$&half fall=1 td=37n >> measures.txt
meas tran kit_d80 trig v(ka) val=$&half fall=1 td=38n targ v(ks) val=$&half fall=1 td=38n >> measures.txt
meas tran kit_d81 trig v(kb) val=$&half rise=1 td=38n targ v(ks) val=$&half fall=1 td=38n >> measures.txt
meas tran kit_d82 trig v(kci) val=$&half rise=1 td=38n targ v(ks) val=$&half fall=1 td=38n >> measures.txt
meas tran kit_d83 trig v(ka) val=$&half fall=1 td=38n targ v(kco) val=$&half rise=1 td=38n >> measures.txt
meas tran kit_d84 trig v(kb) val=$&half rise=1 td=38n targ v(kco) val=$&half rise=1 td=38n >> measures.txt
meas tran kit_d85 trig v(kci) val=$&half rise=1 td=38n targ v(kco) val=$&half rise=1 td=38n >> measures.txt
meas tran kit_d86 trig v(ka) val=$&half rise=1 td=43n targ v(ks) val=$&half rise=1 td=43n >> measures.txt
meas tran kit_d87 trig v(kb) val=$&half fall=1 td=44n targ v(kco) val=$&half fall=1 td=44n >> measures.txt
meas tran kit_d88 trig v(kci) val=$&half fall=1 td=44n targ v(kco) val=$&half fall=1 td=44n >> measures.txt
meas tran kit_d89 trig v(kci) val=$&half rise=1 td=45n targ v(ks) val=$&half fall=1 td=45n >> measures.txt
meas tran kit_d90 trig v(kci) val=$&half rise=1 td=45n targ v(kco) val=$&half rise=1 td=45n >> measures.txt
meas tran kit_d91 trig v(kci) val=$&half fall=1 td=46n targ v(ks) val=$&half rise=1 td=46n >> measures.txt
meas tran kit_d92 trig v(kci) val=$&half fall=1 td=46n targ v(kco) val=$&half fall=1 td=46n >> measures.txt
meas tran kit_d93 trig v(kb) val=$&half rise=1 td=47n targ v(ks) val=$&half fall=1 td=47n >> measures.txt
meas tran kit_d94 trig v(kb) val=$&half rise=1 td=47n targ v(kco) val=$&half rise=1 td=47n >> measures.txt
meas tran kit_d95 trig v(kb) val=$&half fall=1 td=48n targ v(ks) val=$&half rise=1 td=48n >> measures.txt
meas tran kit_d96 trig v(kb) val=$&half fall=1 td=48n targ v(kco) val=$&half fall=1 td=48n >> measures.txt
meas tran kit_d97 trig v(kb) val=$&half rise=1 td=49n targ v(kco) val=$&half rise=1 td=49n >> measures.txt
meas tran kit_d98 trig v(kci) val=$&half rise=1 td=49n targ v(kco) val=$&half rise=1 td=49n >> measures.txt
meas tran kit_d99 trig v(kb) val=$&half fall=1 td=50n targ v(ks) val=$&half fall=1 td=50n >> measures.txt
meas tran kit_d100 trig v(kb) val=$&half rise=1 td=53n targ v(ks) val=$&half rise=1 td=53n >> measures.txt
meas tran kit_d101 trig v(kci) val=$&half fall=1 td=54n targ v(ks) val=$&half fall=1 td=54n >> measures.txt
meas tran kit_d102 trig v(kci) val=$&half rise=1 td=55n targ v(ks) val=$&half rise=1 td=55n >> measures.txt
meas tran kit_d103 trig v(ka) val=$&half fall=1 td=56n targ v(ks) val=$&half fall=1 td=56n >> measures.txt
meas tran kit_d104 trig v(kb) val=$&half fall=1 td=56n targ v(ks) val=$&half fall=1 td=56n >> measures.txt
meas tran kit_d105 trig v(kci) val=$&half fall=1 td=56n targ v(ks) val=$&half fall=1 td=56n >> measures.txt
meas tran kit_d106 trig v(ka) val=$&half fall=1 td=56n targ v(kco) val=$&half fall=1 td=56n >> measures.txt
meas tran kit_d107 trig v(kb) val=$&half fall=1 td=56n targ v(kco) val=$&half fall=1 td=56n >> measures.txt
meas tran kit_d108 trig v(kci) val=$&half fall=1 td=56n targ v(kco) val=$&half fall=1 td=56n >> measures.txt
compose kit_delays values kit_d1 kit_d2 kit_d3 kit_d4 kit_d5 kit_d6 kit_d7 kit_d8 kit_d9 kit_d10 kit_d11 kit_d12 kit_d13 kit_d14 kit_d15 kit_d16 kit_d17 kit_d18 kit_d19 kit_d20 kit_d21 kit_d22 kit_d23 kit_d24 kit_d25 kit_d26 kit_d27 kit_d28 kit_d29 kit_d30 kit_d31 kit_d32 kit_d33 kit_d34 kit_d35 kit_d36 kit_d37 kit_d38 kit_d39 kit_d40 kit_d41 kit_d42 kit_d43 kit_d44 kit_d45 kit_d46 kit_d47 kit_d48 kit_d49 kit_d50 kit_d51 kit_d52 kit_d53 kit_d54 kit_d55 kit_d56 kit_d57 kit_d58 kit_d59 kit_d60 kit_d61 kit_d62 kit_d63 kit_d64 kit_d65 kit_d66 kit_d67 kit_d68 kit_d69 kit_d70 kit_d71 kit_d72 kit_d73 kit_d74 kit_d75 kit_d76 kit_d77 kit_d78 kit_d79 kit_d80 kit_d81 kit_d82 kit_d83 kit_d84 kit_d85 kit_d86 kit_d87 kit_d88 kit_d89 kit_d90 kit_d91 kit_d92 kit_d93 kit_d94 kit_d95 kit_d96 kit_d97 kit_d98 kit_d99 kit_d100 kit_d101 kit_d102 kit_d103 kit_d104 kit_d105 kit_d106 kit_d107 kit_d108
let kit_delay = vecmax(kit_delays)
let kit_supply = -v(kit_vdd) * i(vkit)
meas tran kit_total integ kit_supply from=1n to=57n >> measures.txt
let kit_power = kit_total / 56e-9
let kit_energy = kit_total / 56
let kit_cell_pdp = kit_power * kit_delay
let kit_in_supply = -v(kit_in_vdd) * i(vkit_in)
meas tran kit_in_total integ kit_in_supply from=1n to=57n >> measures.txt
let kit_input = (kit_in_total - bare_total) / 56
let kit_pdp = (kit_total + kit_in_total - bare_total) / 56e-9 * kit_delay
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
