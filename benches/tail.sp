* tail ratio of the slice tails on one cml_bias_2, and of the central chain on its own bias slice
vcc vcc 0 {vdd}
xbias vb vcc 0 cml_bias_2

* every pair over a tail takes L1 inputs, so its common emitter sits a VBE
* under the L1 high level (vdd - 0.93) or somewhat lower
vce1 c1 0 {vdd - 1.85}
vce2 c2 0 {vdd - 1.85}
vce3 c3 0 {vdd - 1.95}

xq1 c1 vb e1 0 npn13G2 Nx=1
xq2 c2 vb e2 0 npn13G2 Nx=1
xq3 c3 vb e3 0 npn13G2 Nx=1
xr1 e1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xr2 e2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xr3 e3 0 0 rppd w=3.2e-6 l=2.2e-6 b=0

* latch transparent, clock pair at L1
vd d 0 {vdd}
vdn d_n 0 {vdd - 0.3}
vclk clk 0 {vdd - 0.92}
vclkn clk_n 0 {vdd - 1.22}
* the latch returns its tail current through a VEE source of its own
vvee_latch vee_latch 0 0
xlatch d d_n clk clk_n q q_n vb vcc vee_latch cml_latch_2

* divider with its clock high, two tails
vvee_div vee_div 0 0
xdiv clk clk_n i i_n iq iq_n vb vcc vee_div cml_div2_2

* central chain, input high; its VB is driven by its own bias slice
xchain d d_n ci ci_n cq cq_n vb_chain vcc 0 central_chain

* drive 4 latch and divider on a bias slice of their own, because vb already serves
* a latch, a divider and three plain tails, and one cml_bias_2 serves at most four slices
xbias4 vb4 vcc 0 cml_bias_2
vvee_latch4 vee_latch4 0 0
xlatch4 d d_n clk clk_n q4 q4_n vb4 vcc vee_latch4 cml_latch_4
vvee_div4 vee_div4 0 0
xdiv4 clk clk_n i4 i4_n iq4 iq4_n vb4 vcc vee_div4 cml_div2_4

* 58 GHz front, input high, on its own bias slice
xfront d d_n fi fi_n fq fq_n vb_front vcc 0 front58

* tail and reference degeneration are the same rppd, so emitter voltages compare currents
.control
op
let ratio1 = v(e1) / v(xbias.er)
let ratio2 = v(e2) / v(xbias.er)
let ratio3 = v(e3) / v(xbias.er)
let ratio4 = v(xlatch.emitter) / v(xbias.er)
echo "tail_ratio = $&ratio1"
echo "tail_ratio = $&ratio2"
echo "tail_ratio = $&ratio3"
echo "tail_ratio = $&ratio4"
let ratio5 = v(xdiv.xmaster.emitter) / v(xbias.er)
let ratio6 = v(xdiv.xslave.emitter) / v(xbias.er)
echo "tail_ratio = $&ratio5"
echo "tail_ratio = $&ratio6"
let ratio7 = v(xchain.xdiv1.xmaster.emitter) / v(xchain.xbias.er)
let ratio8 = v(xchain.xdiv1.xslave.emitter) / v(xchain.xbias.er)
let ratio9 = v(xchain.xdiv2.xmaster.emitter) / v(xchain.xbias.er)
let ratio10 = v(xchain.xdiv2.xslave.emitter) / v(xchain.xbias.er)
echo "tail_ratio = $&ratio7"
echo "tail_ratio = $&ratio8"
echo "tail_ratio = $&ratio9"
echo "tail_ratio = $&ratio10"
let latch_tail = 1000 * i(vvee_latch)
echo "latch_tail_ma = $&latch_tail"
let div_tail = 1000 * i(vvee_div) / 2
echo "div_tail_ma = $&div_tail"

* a drive 4 tail is two halves, each with the reference's rppd, against twice the reference
let ratio11 = (v(xlatch4.emitter_a) + v(xlatch4.emitter_b)) / (2 * v(xbias4.er))
echo "tail_ratio = $&ratio11"
let ratio12 = (v(xdiv4.xmaster.emitter_a) + v(xdiv4.xmaster.emitter_b)) / (2 * v(xbias4.er))
let ratio13 = (v(xdiv4.xslave.emitter_a) + v(xdiv4.xslave.emitter_b)) / (2 * v(xbias4.er))
echo "tail_ratio = $&ratio12"
echo "tail_ratio = $&ratio13"
* The four degeneration nets of the front's drive 4 divider are alike, and its
* extracted netlist names them by no latch, so only its drive 2 divider is judged
* here; the same drive 4 layout is judged alone as xdiv4 above.
let ratio16 = v(xfront.xdiv2.xmaster.emitter) / v(xfront.xbias.er)
let ratio17 = v(xfront.xdiv2.xslave.emitter) / v(xfront.xbias.er)
echo "tail_ratio = $&ratio16"
echo "tail_ratio = $&ratio17"
let latch4_tail = 1000 * i(vvee_latch4)
echo "latch4_tail_ma = $&latch4_tail"
let div4_tail = 1000 * i(vvee_div4) / 2
echo "div4_tail_ma = $&div4_tail"
.endc
.end
