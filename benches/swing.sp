* output swing of every logic cell and of the central chain with the load budget, driven by a slice pair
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

* divider clocked at 2.5 GHz on L1 levels, outputs with the load budget, on a bias
* slice of its own, as each bias slice serves at most four logic slices
vdclk dclk 0 pulse({vdd - 1.22} {vdd - 0.92} 20p 20p 20p 180p 400p)
vdclkn dclk_n 0 pulse({vdd - 0.92} {vdd - 1.22} 20p 20p 20p 180p 400p)
xbias_div vb_div vcc 0 cml_bias_2
xdiv dclk dclk_n i i_n dq dq_n vb_div vcc 0 cml_div2_2
xdi1 vcc i diu1 0 npn13G2 Nx=1
xdi2 vcc i_n diu1 0 npn13G2 Nx=1
xdi3 vcc i diu2 0 npn13G2 Nx=1
xdi4 vcc i_n diu2 0 npn13G2 Nx=1
xdi5 diu1 clk dil1 0 npn13G2 Nx=1
xdi6 diu2 clk dil2 0 npn13G2 Nx=1
xdi7 dil1 vb_div die1 0 npn13G2 Nx=1
xdi8 dil2 vb_div die2 0 npn13G2 Nx=1
xdie1 die1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xdie2 die2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cdip i 0 3.0f
cdin i_n 0 3.0f
cdipair i i_n 3.52f
xdq1 vcc dq dqu1 0 npn13G2 Nx=1
xdq2 vcc dq_n dqu1 0 npn13G2 Nx=1
xdq3 vcc dq dqu2 0 npn13G2 Nx=1
xdq4 vcc dq_n dqu2 0 npn13G2 Nx=1
xdq5 dqu1 clk dql1 0 npn13G2 Nx=1
xdq6 dqu2 clk dql2 0 npn13G2 Nx=1
xdq7 dql1 vb_div dqe1 0 npn13G2 Nx=1
xdq8 dql2 vb_div dqe2 0 npn13G2 Nx=1
xdqe1 dqe1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xdqe2 dqe2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cdqp dq 0 3.0f
cdqn dq_n 0 3.0f
cdqpair dq dq_n 3.52f

* central chain on its own bias slice, input from the driving pair, outputs with the load budget
xchain a a_n ci ci_n cq cq_n vb_chain vcc 0 central_chain
xci1 vcc ci ciu1 0 npn13G2 Nx=1
xci2 vcc ci_n ciu1 0 npn13G2 Nx=1
xci3 vcc ci ciu2 0 npn13G2 Nx=1
xci4 vcc ci_n ciu2 0 npn13G2 Nx=1
xci5 ciu1 clk cil1 0 npn13G2 Nx=1
xci6 ciu2 clk cil2 0 npn13G2 Nx=1
xci7 cil1 vb_chain cie1 0 npn13G2 Nx=1
xci8 cil2 vb_chain cie2 0 npn13G2 Nx=1
xcie1 cie1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xcie2 cie2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
ccip ci 0 3.0f
ccin ci_n 0 3.0f
ccipair ci ci_n 3.52f
xcq1 vcc cq cqu1 0 npn13G2 Nx=1
xcq2 vcc cq_n cqu1 0 npn13G2 Nx=1
xcq3 vcc cq cqu2 0 npn13G2 Nx=1
xcq4 vcc cq_n cqu2 0 npn13G2 Nx=1
xcq5 cqu1 clk cql1 0 npn13G2 Nx=1
xcq6 cqu2 clk cql2 0 npn13G2 Nx=1
xcq7 cql1 vb_chain cqe1 0 npn13G2 Nx=1
xcq8 cql2 vb_chain cqe2 0 npn13G2 Nx=1
xcqe1 cqe1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xcqe2 cqe2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
ccqp cq 0 3.0f
ccqn cq_n 0 3.0f
ccqpair cq cq_n 3.52f

* driving pair at drive 4 for the drive 4 inputs, on a bias slice of its own, because
* vb already serves the driving pair, the latch and four load tails. Six more bases
* on the drive 2 pair would lower its swing, and with it that of the drive 2 entries.
xbias4 vb4 vcc 0 cml_bias_2
xload41 vcc a4 vcc rppd w=3.2e-6 l=1.6e-6 b=0
xload42 vcc a4 vcc rppd w=3.2e-6 l=1.6e-6 b=0
xload43 vcc a4_n vcc rppd w=3.2e-6 l=1.6e-6 b=0
xload44 vcc a4_n vcc rppd w=3.2e-6 l=1.6e-6 b=0
xq41a a4_n inp tail4 0 npn13G2 Nx=1
xq41b a4_n inp tail4 0 npn13G2 Nx=1
xq42a a4 inn tail4 0 npn13G2 Nx=1
xq42b a4 inn tail4 0 npn13G2 Nx=1
xq43a tail4 vb4 et4a 0 npn13G2 Nx=1
xq43b tail4 vb4 et4b 0 npn13G2 Nx=1
xr43a et4a 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xr43b et4b 0 0 rppd w=3.2e-6 l=2.2e-6 b=0

* drive 4 follower and drive 4 latch held transparent, with the load budget of the
* drive 2 entries
xdut4 a4 a4_n y4 y4_n vb4 vcc 0 cml_ef_4
xy1 vcc y4 ycommon1 0 npn13G2 Nx=1
xy2 vcc y4_n ycommon1 0 npn13G2 Nx=1
xy3 vcc y4 ycommon2 0 npn13G2 Nx=1
xy4 vcc y4_n ycommon2 0 npn13G2 Nx=1
xy5 ycommon1 vb4 ye1 0 npn13G2 Nx=1
xy6 ycommon2 vb4 ye2 0 npn13G2 Nx=1
xye1 ye1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xye2 ye2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cy4 y4 0 3.0f
cy4n y4_n 0 3.0f
cy4pair y4 y4_n 3.52f
xlatch4 a4 a4_n clk clk_n q4 q4_n vb4 vcc 0 cml_latch_4
xq41 vcc q4 q4upper1 0 npn13G2 Nx=1
xq42 vcc q4_n q4upper1 0 npn13G2 Nx=1
xq43 vcc q4 q4upper2 0 npn13G2 Nx=1
xq44 vcc q4_n q4upper2 0 npn13G2 Nx=1
xq45 q4upper1 clk q4lower1 0 npn13G2 Nx=1
xq46 q4upper2 clk q4lower2 0 npn13G2 Nx=1
xq47 q4lower1 vb4 q4e1 0 npn13G2 Nx=1
xq48 q4lower2 vb4 q4e2 0 npn13G2 Nx=1
xq4e1 q4e1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xq4e2 q4e2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cq4 q4 0 3.0f
cq4n q4_n 0 3.0f
cq4pair q4 q4_n 3.52f

* drive 4 divider clocked like the drive 2 one, on a bias slice of its own
xbias_div4 vb_div4 vcc 0 cml_bias_2
xdiv4 dclk dclk_n i4 i4_n dq4 dq4_n vb_div4 vcc 0 cml_div2_4
xdi41 vcc i4 di4u1 0 npn13G2 Nx=1
xdi42 vcc i4_n di4u1 0 npn13G2 Nx=1
xdi43 vcc i4 di4u2 0 npn13G2 Nx=1
xdi44 vcc i4_n di4u2 0 npn13G2 Nx=1
xdi45 di4u1 clk di4l1 0 npn13G2 Nx=1
xdi46 di4u2 clk di4l2 0 npn13G2 Nx=1
xdi47 di4l1 vb_div4 di4e1 0 npn13G2 Nx=1
xdi48 di4l2 vb_div4 di4e2 0 npn13G2 Nx=1
xdi4e1 di4e1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xdi4e2 di4e2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cdi4p i4 0 3.0f
cdi4n i4_n 0 3.0f
cdi4pair i4 i4_n 3.52f
xdq41 vcc dq4 dq4u1 0 npn13G2 Nx=1
xdq42 vcc dq4_n dq4u1 0 npn13G2 Nx=1
xdq43 vcc dq4 dq4u2 0 npn13G2 Nx=1
xdq44 vcc dq4_n dq4u2 0 npn13G2 Nx=1
xdq45 dq4u1 clk dq4l1 0 npn13G2 Nx=1
xdq46 dq4u2 clk dq4l2 0 npn13G2 Nx=1
xdq47 dq4l1 vb_div4 dq4e1 0 npn13G2 Nx=1
xdq48 dq4l2 vb_div4 dq4e2 0 npn13G2 Nx=1
xdq4e1 dq4e1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xdq4e2 dq4e2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cdq4p dq4 0 3.0f
cdq4n dq4_n 0 3.0f
cdq4pair dq4 dq4_n 3.52f

* 58 GHz front on its own bias slice, input from the drive 4 pair
xfront a4 a4_n fi fi_n fq fq_n vb_front vcc 0 front58
xfi1 vcc fi fiu1 0 npn13G2 Nx=1
xfi2 vcc fi_n fiu1 0 npn13G2 Nx=1
xfi3 vcc fi fiu2 0 npn13G2 Nx=1
xfi4 vcc fi_n fiu2 0 npn13G2 Nx=1
xfi5 fiu1 clk fil1 0 npn13G2 Nx=1
xfi6 fiu2 clk fil2 0 npn13G2 Nx=1
xfi7 fil1 vb_front fie1 0 npn13G2 Nx=1
xfi8 fil2 vb_front fie2 0 npn13G2 Nx=1
xfie1 fie1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xfie2 fie2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cfip fi 0 3.0f
cfin fi_n 0 3.0f
cfipair fi fi_n 3.52f
xfq1 vcc fq fqu1 0 npn13G2 Nx=1
xfq2 vcc fq_n fqu1 0 npn13G2 Nx=1
xfq3 vcc fq fqu2 0 npn13G2 Nx=1
xfq4 vcc fq_n fqu2 0 npn13G2 Nx=1
xfq5 fqu1 clk fql1 0 npn13G2 Nx=1
xfq6 fqu2 clk fql2 0 npn13G2 Nx=1
xfq7 fql1 vb_front fqe1 0 npn13G2 Nx=1
xfq8 fql2 vb_front fqe2 0 npn13G2 Nx=1
xfqe1 fqe1 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
xfqe2 fqe2 0 0 rppd w=3.2e-6 l=2.2e-6 b=0
cfqp fq 0 3.0f
cfqn fq_n 0 3.0f
cfqpair fq fq_n 3.52f

* levels averaged over the settled part of each half period; a divider's output
* half periods start at its first rising crossing after settling, since its
* power-up state is not set
.tran 0.5p 4800p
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
meas tran i_rise when v(i)=v(i_n) rise=1 from=1000p
meas tran dq_rise when v(dq)=v(dq_n) rise=1 from=1000p
meas tran ci_rise when v(ci)=v(ci_n) rise=1 from=1700p
meas tran cq_rise when v(cq)=v(cq_n) rise=1 from=1700p
foreach pair i dq
  let start = {$pair}_rise
  let high_from = start + 100p
  let high_to = start + 350p
  let low_from = start + 500p
  let low_to = start + 750p
  meas tran {$pair}_high avg v($pair) from=$&high_from to=$&high_to
  meas tran {$pair}_low avg v($pair) from=$&low_from to=$&low_to
  meas tran {$pair}_n_high avg v({$pair}_n) from=$&low_from to=$&low_to
  meas tran {$pair}_n_low avg v({$pair}_n) from=$&high_from to=$&high_to
  let swing_p = {$pair}_high - {$pair}_low
  let swing_n = {$pair}_n_high - {$pair}_n_low
  echo "swing_v = $&swing_p"
  echo "swing_v = $&swing_n"
end
foreach pair ci cq
  let start = {$pair}_rise
  let high_from = start + 200p
  let high_to = start + 700p
  let low_from = start + 1000p
  let low_to = start + 1500p
  meas tran {$pair}_high avg v($pair) from=$&high_from to=$&high_to
  meas tran {$pair}_low avg v($pair) from=$&low_from to=$&low_to
  meas tran {$pair}_n_high avg v({$pair}_n) from=$&low_from to=$&low_to
  meas tran {$pair}_n_low avg v({$pair}_n) from=$&high_from to=$&high_to
  let swing_p = {$pair}_high - {$pair}_low
  let swing_n = {$pair}_n_high - {$pair}_n_low
  echo "swing_v = $&swing_p"
  echo "swing_v = $&swing_n"
end
* drive 4 cells and the front
meas tran y4_high avg v(y4) from=900p to=1010p
meas tran y4_low avg v(y4) from=1100p to=1200p
meas tran y4n_high avg v(y4_n) from=1100p to=1200p
meas tran y4n_low avg v(y4_n) from=900p to=1010p
meas tran q4_high avg v(q4) from=900p to=1010p
meas tran q4_low avg v(q4) from=1100p to=1200p
meas tran q4n_high avg v(q4_n) from=1100p to=1200p
meas tran q4n_low avg v(q4_n) from=900p to=1010p
let swing_y4 = y4_high - y4_low
let swing_y4n = y4n_high - y4n_low
let swing_q4 = q4_high - q4_low
let swing_q4n = q4n_high - q4n_low
echo "swing_v = $&swing_y4"
echo "swing_v = $&swing_y4n"
echo "swing_v = $&swing_q4"
echo "swing_v = $&swing_q4n"
meas tran i4_rise when v(i4)=v(i4_n) rise=1 from=1000p
meas tran dq4_rise when v(dq4)=v(dq4_n) rise=1 from=1000p
meas tran fi_rise when v(fi)=v(fi_n) rise=1 from=1700p
meas tran fq_rise when v(fq)=v(fq_n) rise=1 from=1700p
foreach pair i4 dq4
  let start = {$pair}_rise
  let high_from = start + 100p
  let high_to = start + 350p
  let low_from = start + 500p
  let low_to = start + 750p
  meas tran {$pair}_high avg v($pair) from=$&high_from to=$&high_to
  meas tran {$pair}_low avg v($pair) from=$&low_from to=$&low_to
  meas tran {$pair}_n_high avg v({$pair}_n) from=$&low_from to=$&low_to
  meas tran {$pair}_n_low avg v({$pair}_n) from=$&high_from to=$&high_to
  let swing_p = {$pair}_high - {$pair}_low
  let swing_n = {$pair}_n_high - {$pair}_n_low
  echo "swing_v = $&swing_p"
  echo "swing_v = $&swing_n"
end
foreach pair fi fq
  let start = {$pair}_rise
  let high_from = start + 200p
  let high_to = start + 700p
  let low_from = start + 1000p
  let low_to = start + 1500p
  meas tran {$pair}_high avg v($pair) from=$&high_from to=$&high_to
  meas tran {$pair}_low avg v($pair) from=$&low_from to=$&low_to
  meas tran {$pair}_n_high avg v({$pair}_n) from=$&low_from to=$&low_to
  meas tran {$pair}_n_low avg v({$pair}_n) from=$&high_from to=$&high_to
  let swing_p = {$pair}_high - {$pair}_low
  let swing_n = {$pair}_n_high - {$pair}_n_low
  echo "swing_v = $&swing_p"
  echo "swing_v = $&swing_n"
end
.endc
.end
