* cml_ef_2 output swing with the load budget, driven by a slice pair
vcc vcc 0 {vdd}
xbias vb vcc 0 cml_bias_2

* driving pair with the library's 2 mA loads, inputs at L1
vp inp 0 pulse({vdd - 1.15} {vdd - 0.95} 20p 20p 20p 180p 400p)
vn inn 0 pulse({vdd - 0.95} {vdd - 1.15} 20p 20p 20p 180p 400p)
xload1 vcc a vcc rppd w=3.2e-6 l=1.6e-6 b=0
xload2 vcc a_n vcc rppd w=3.2e-6 l=1.6e-6 b=0
xq1 a_n inp tail 0 npn13G2 Nx=1
xq2 a inn tail 0 npn13G2 Nx=1
xq3 tail vb et 0 npn13G2 Nx=1
xr3 et 0 0 rppd w=3.2e-6 l=2.2e-6 b=0

xdut a a_n y y_n vb vcc 0 cml_ef_2

* load budget: two bases on each wire and 40 um of pair wire
xr1 vcc y common1 0 npn13G2 Nx=1
xr2 vcc y_n common1 0 npn13G2 Nx=1
xr3b vcc y common2 0 npn13G2 Nx=1
xr4 vcc y_n common2 0 npn13G2 Nx=1
xt1 common1 vb et1 0 npn13G2 Nx=1
xt2 common2 vb et2 0 npn13G2 Nx=1
xe1 et1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xe2 et2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cy y 0 3.0f
cyn y_n 0 3.0f
cpair y y_n 3.52f

* levels averaged over the settled part of each half period
.tran 0.5p 1200p
.control
run
meas tran y_high avg v(y) from=900p to=1010p
meas tran y_low avg v(y) from=1100p to=1200p
meas tran yn_high avg v(y_n) from=1100p to=1200p
meas tran yn_low avg v(y_n) from=900p to=1010p
let swing_y = y_high - y_low
let swing_yn = yn_high - yn_low
echo "swing_v = $&swing_y"
echo "swing_v = $&swing_yn"
.endc
.end
