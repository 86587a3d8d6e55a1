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
.endc
.end
