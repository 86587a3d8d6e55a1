* cml_ef_2 and cml_latch_2 output swing with the load budget, driven by a slice pair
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

* latch held transparent, data from the driving pair
vclk clk 0 {vdd - 0.92}
vclkn clk_n 0 {vdd - 1.22}
xlatch a a_n clk clk_n q q_n vb vcc 0 cml_latch_2

* load budget of an L0 output: two upper-pair bases on each wire over a clock-pair
* device and a tail, and 40 um of pair wire
xl1 vcc q upper1 0 npn13G2 Nx=1
xl2 vcc q_n upper1 0 npn13G2 Nx=1
xl3 vcc q upper2 0 npn13G2 Nx=1
xl4 vcc q_n upper2 0 npn13G2 Nx=1
xl5 upper1 clk lower1 0 npn13G2 Nx=1
xl6 upper2 clk lower2 0 npn13G2 Nx=1
xl7 lower1 vb el1 0 npn13G2 Nx=1
xl8 lower2 vb el2 0 npn13G2 Nx=1
xel1 el1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xel2 el2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cq q 0 3.0f
cqn q_n 0 3.0f
cqpair q q_n 3.52f

* levels averaged over the settled part of each half period
.tran 0.5p 1200p
.control
run
meas tran y_high avg v(y) from=900p to=1010p
meas tran y_low avg v(y) from=1100p to=1200p
meas tran yn_high avg v(y_n) from=1100p to=1200p
meas tran yn_low avg v(y_n) from=900p to=1010p
meas tran q_high avg v(q) from=900p to=1010p
meas tran q_low avg v(q) from=1100p to=1200p
meas tran qn_high avg v(q_n) from=1100p to=1200p
meas tran qn_low avg v(q_n) from=900p to=1010p
let swing_y = y_high - y_low
let swing_yn = yn_high - yn_low
let swing_q = q_high - q_low
let swing_qn = qn_high - qn_low
echo "swing_v = $&swing_y"
echo "swing_v = $&swing_yn"
echo "swing_v = $&swing_q"
echo "swing_v = $&swing_qn"
.endc
.end
