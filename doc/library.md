# CML library reference

The library holds current-mode logic (CML) slices on the npn13G2 HBT of IHP SG13G2 for the clock path of an optical-link receiver. A differential 58 GHz sine is divided by two into quadrature 29 GHz signals, shaped into four 25% phases and divided on to a 1.8125 GHz trigger. Every signal is a differential pair (A and A_N), and every slice is a full-custom block of one height that carries its own share of the supply rails, of the tail-bias line VB and of four pair tracks at fixed heights. Slices therefore abut left to right into a working row without further wiring.

A logic slice is built from emitter-coupled pairs over npn13G2 tail current sources, with rppd collector loads. The bias slice cml_bias_2 sets the tails of its neighbours over the VB line. The emitter follower cml_ef shifts a collector-level pair down by one VBE, so that it can drive the lower pair of a two-level stack. The latch cml_latch stacks its data and hold pairs over its clock pair, and the static divider cml_div2 is two latches in a master-slave loop with quadrature outputs I and Q.

The clock path is a row of these slices. In the 58 GHz front (front58) a drive 4 follower turns the input sine into the clock of the drive 4 divider, whose I drives a drive 2 follower, which clocks a drive 2 divider. The second divider's I and Q are the row's outputs at a quarter of the input frequency. central_chain is the same row at drive 2 throughout. The phase generator (cml_quad_2), the fan-out buffer (cml_buf_2) and the demonstrator macro are not drawn yet, and signoff/pending lists them.

A cell's name carries its drive, the nominal tail current in mA. A drive 4 cell has the circuit of its drive 2 version with every npn13G2 drawn as two kit devices in parallel and every tail as two drive 2 tails on the same VB line. The kit's primitive library holds npn13G2 only at Nx = 1, and the two-device form keeps the kit's own layout and one VB line for both drives.

## Cells

| Cell | Function | Ports | Width |
|---|---|---|---|
| cml_bias_2 | tail-bias line for up to four neighbouring logic slices | VB VCC VEE | 40.8 um |
| cml_ef_2 | emitter-follower buffer, L0 in, L1 out, rppd sinks | A A_N Y Y_N VB VCC VEE | 21.6 um |
| cml_latch_2 | D-latch, transparent while CLK is high | D D_N CLK CLK_N Q Q_N VB VCC VEE | 36.0 um |
| cml_div2_2 | static divide-by-2, two latches in master-slave feedback, I and Q outputs | CLK CLK_N I I_N Q Q_N VB VCC VEE | 72.0 um |
| cml_ef_4 | emitter-follower buffer at drive 4 | A A_N Y Y_N VB VCC VEE | 31.2 um |
| cml_latch_4 | D-latch at drive 4, transparent while CLK is high | D D_N CLK CLK_N Q Q_N VB VCC VEE | 50.4 um |
| cml_div2_4 | static divide-by-2 at drive 4, for the 58 GHz clock | CLK CLK_N I I_N Q Q_N VB VCC VEE | 93.6 um |
| central_chain | cml_bias_2, cml_ef_2, cml_div2_2, cml_ef_2, cml_div2_2 abutted, divides by four | A A_N I I_N Q Q_N VB VCC VEE | 228.0 um |
| front58 | cml_bias_2, cml_ef_4, cml_div2_4, cml_ef_2, cml_div2_2 abutted, the 58 GHz front, divides by four | A A_N I I_N Q Q_N VB VCC VEE | 259.2 um |
| abutment_array | test structure in which the slices meet in pairs | A A_N I I_N VB VCC VEE | 1850.4 um |

The widths are those of the committed LEF files. Every cell is 48.0 um high. In each port table below, a level names a port class of "Using the slices", and a track is one of the four through tracks of the template, numbered from the bottom. VCC is the TopMetal2 rail along the top edge and VEE the TopMetal1 rail along the bottom edge of every slice, and both are left out of the tables.

### cml_bias_2

The reference branch is a diode-connected npn13G2 (Q4) on VB with the 0.4 V rppd degeneration of the tails (R9, 3.2 um by 2.2 um). Its current is set by a VBE multiplier (Q2 with R2 and R3) across rppd, so the current scales with 1/R of rppd and the swing across an rppd load does not. A resistor chain from VCC into the multiplier takes out most of the VCC dependence. A beta-helper emitter follower drives VB, so that the base currents of the tails do not load the reference, and drops its excess voltage across an rppd collector resistor. The port IREF for an external reference is not drawn yet.

| Pin | Direction | Level | Connects |
|---|---|---|---|
| VB | output | bias | the VB line, Metal4 at y 14.0 um, edge to edge |

All four tracks run through the bias slice.

### cml_ef_2 and cml_ef_4

Each wire of the input pair drives the base of a follower whose emitter is the output wire, with an rppd sink (3.2 um by 13.3 um) to VEE. cml_ef_4 places its four followers interleaved (Q1A, Q2A, Q1B, Q2B) over their sinks, brings A and A_N to the bases on runs of equal length, and takes Y on Metal5 and Y_N on Metal4 from the emitters to the right edge. Inside cml_ef_4 the two wires of track 1 are 2.4 um apart, and they close to the pair pitch only within the side keep-outs. The lowered wire of A ends at the inner edge of each keep-out, where it steps up to its track; before 71f77da it ran on to the cell edge as a 1.2 um stub of its own net.

| Pin | Direction | Level | Connects |
|---|---|---|---|
| A, A_N | input | L0 input | left pieces of track 1 |
| Y, Y_N | output | L1 output | right pieces of track 1 |
| VB | inout | bias | passes through unused |

### cml_latch_2 and cml_latch_4

The latch is transparent while CLK is high. Its clock pair (Q5, Q6) steers the tail current either to the data pair (Q1, Q2), which follows D, or to the hold pair (Q3, Q4), which holds Q by cross-coupling. The loads are rppd of 3.4 um by 1.72 um (10 contacts and 8 Via1 at each end), and the tail Q7 has the 3.2 um by 2.2 um rppd degeneration of the bias reference.

| Pin | Direction | Level | Connects |
|---|---|---|---|
| D, D_N | input | L0 input | left pieces of track 2 |
| CLK, CLK_N | input | L1 input | track 1, passed on to the right edge |
| Q, Q_N | output | L0 output | right pieces of track 2 |
| VB | inout | bias | the tail |

cml_latch_2 holds its clock pair and tail on a lower npn row and its data and hold pairs on an upper row, so the two-level stack is drawn as it is wired. Track 1 runs whole through the cell, so an emitter follower abutted on the left clocks it and the clock passes on to the right. Latches on one clock therefore abut into a chain. Q runs on a Metal2 bus above the upper row and Q_N on a Metal3 bus beside it, each with a Metal3 riser to its load under the VCC rail.

The wiring on each latch output, summed from the netlist that `signoff extract` writes (`tclsh char/wiring.tcl build/extracted/cml_latch_2.spice Q Q_N` on the extraction of 56226bb), is below. It leaves out the load budget of the output and the devices' own capacitances.

| Net | Total (fF) | To its complement (fF) | To other nets (fF) |
|---|---|---|---|
| Q | 10.82 | 2.72 | 8.10 |
| Q_N | 11.13 | 2.72 | 8.40 |

In the trial of the divider's wiring budget (wiring to ground plus half as much between the wires), a drive 2 latch output reaches 58 GHz at tt with up to 16 fF. Weighting the coupling twice for a differential edge, each output here loads about 14 fF against the 32 fF of that budget, and the output's load budget (3.0 fF to ground and 3.5 fF between the wires) adds about 10 fF more. The divider's own benches measure what this gives.

### cml_div2_2 and cml_div2_4

The master latch on the left is open while CLK is low, because its clock pair takes CLK_N and CLK crossed, and it takes I_N as D. The slave on the right is open while CLK is high and takes the master's output Q. I therefore toggles on every rising CLK, and Q toggles on every falling CLK, where it takes the complement of I. Q leads I by a quarter of the output period, and Q_N lags I by a quarter period. The div_sweep bench measures the lead on its highest locked point, from the rising crossing of I - I_N to that of Q - Q_N: 10.25 ps (90.4 degrees) at 49 GHz in the tt run of div_sweep_2 and 6.11 ps (90.2 degrees) at 82 GHz in the tt run of div_sweep in `make test` at f5f86ca, as the divider pages give it with the slow runs. The divider has no reset. The logic check, the Liberty and the Verilog model start it with I low and Q high with CLK low.

| Pin | Direction | Level | Connects |
|---|---|---|---|
| CLK, CLK_N | input | L1 input | left pieces of track 1 |
| I, I_N | output | L0 output | right pieces of track 1, from the slave |
| Q, Q_N | output | L0 output | right pieces of track 2, from the master |
| VB | inout | bias | both tails |

cml_div2_2 draws two latch bodies side by side from the same procedure as cml_latch_2 (magic/lib/latch.tcl). Track 1 carries the clock from the left edge to the slave's clock drops and is cut there. The master's output runs on track 2 into the slave's data pair and on to the right edge as Q. The slave's output leaves on the right piece of track 1 as I, so a follower abutted on the right turns it into the clock of the next divider. The feedback from the slave to the master's data pair runs back on track 3, taken off the slave's load risers (I_N to D, I to D_N), and track 3 ends 3 um inside both edges. Track 4 runs through.

The wiring on each latch output of cml_div2_2, summed from the netlist that `signoff extract` writes (`tclsh char/wiring.tcl build/extracted/cml_div2_2.spice Q Q_N I I_N` on the extraction of 56226bb), is below. Q and Q_N belong to the master, I and I_N to the slave. It leaves out the load budget of the output and the devices' own capacitances.

| Net | Total (fF) | To its complement (fF) | To other nets (fF) |
|---|---|---|---|
| Q | 18.83 | 7.37 | 11.45 |
| Q_N | 20.24 | 7.37 | 12.87 |
| I | 21.64 | 8.10 | 13.53 |
| I_N | 20.01 | 8.10 | 11.91 |

The data drops of each latch body run beside its clock drops for about 11 um, so they are drawn 0.8 um clear of them rather than 0.4 um. With the nearer drops, before commit 12ad885, the extracted divider carried 1.33 fF from CLK_N to I and 1.43 fF from CLK to Q_N and reached 48.5 GHz in div_sweep at tt. The clearance halves both couplings and gives 49 GHz, one 0.5 GHz search step higher.

Compared with a lone latch, Q gains the 40 um of track 2 out to the right edge and I the 45 um to 53 um of feedback on track 3, each as a pair at 0.8 um pitch. In the terms of the trial of the wiring budget (C_w to ground and C_w/2 between the wires, so 2 C_w for a differential edge), the wiring of the table with the output's load budget comes to C_w of about 18 fF on Q and 19 fF to 20 fF on I, above the 16 fF at which a drive 2 divider reaches 58 GHz at tt.

### Drive 4

Every drive 4 device is two kit npn13G2 (Nx = 1) in parallel (suffixes A and B in the schematics), and every tail is two drive 2 tails, each with its own 3.2 um by 2.2 um rppd degeneration on the same VB line. Each output has two drive 2 loads (3.4 um by 1.72 um, 10 contacts and 8 Via1 at each end), so each load path carries one drive 2 load current on its own 1.5 um Metal3 riser. One generator per function draws both drives (`magic/cml_ef.tcl`, `magic/cml_latch.tcl`, `magic/cml_div2.tcl`), and the Makefile passes the cell name in CELL.

The drive 4 latch body (`latch::body4` in `magic/lib/latch.tcl`) has its own floorplan on three npn rows: the clock pair at y = 7.0 um, the hold pair at 19.5 um and the data pair at 32.0 um. The body's columns lie 7.2 um apart. Each of the four output columns stacks a hold device under a data device with the same collector, and one 1.5 um Metal3 riser joins both collectors to the column's own load under the VCC rail. The two Q_N columns lie beside each other and so do the two Q columns, so the complementary risers are 5.7 um apart. The hold bases reach the other output on two Metal2 bars 1.8 um apart between the middle and upper rows, and the data bases sit on a Metal2 bar of each input under the upper row. The tail devices Q7A and Q7B sit in the middle row beside the output columns, with their degenerations under them in the lower row, and reach the clock pair's emitters through a 2.7 um Metal3 riser. The data pair's emitters reach the lower row through a 2.7 um Metal3 riser between the Q_N and Q columns. The two degeneration nets of a body are alike, so each carries a label (EMITTER_A, EMITTER_B) that names it in the extracted netlist.

No through track runs in a drive 4 latch or divider, so no floating metal runs beside a latch output. Inside the cell the two wires of a latch output keep the template's pair apart of 1.6 um of clear space, and they come to the 0.8 um pair pitch only over the last pair join of 4.0 um before the edge where they meet their track. The clock enters on track 1 at the left edge and runs on two 0.4 um Metal2 wires under the lower row, CLK at y = 2.6 um and CLK_N at 4.4 um, with 1.4 um of clear space between them. CLK lies 0.9 um above the Metal2 of the ptap strip's stacks and CLK_N 0.9 um below the lower row's substrate rings, which gives both the same wiring (12.95 and 13.00 fF in cml_div2_4, 12.17 and 11.50 fF in cml_latch_4, `tclsh char/wiring.tcl` on the extraction of the commit that moved CLK up from 2.0 um, where it carried 15.51 fF against 12.71 fF). cml_latch_4 takes D and D_N from track 2 at its left edge on Metal4, gives Q and Q_N to track 2 at its right edge and returns the clock to track 1 at its right edge, so latches on one clock abut into a chain as at drive 2.

cml_div2_4 places the master body on the left and the slave mirrored on the right, so the output columns of both meet in the middle and the slave's I_N columns face the master's Q columns, which feed them. Each output net runs on one 0.3 um Metal4 wire that taps its two risers, drops onto the data bar of the other latch and ends at the right edge. The four wires lie 3.2 um apart, with each net 6.4 um from its complement.

The wiring of every net of cml_div2_4, from the netlist of `signoff extract` (`tclsh char/wiring.tcl build/extracted/cml_div2_4.spice NET COMPLEMENT` on the extraction of 56226bb, the same figures as at 6e3c4ca and after the clock wire moved), is below against the drive 4 target and limit of the wiring table in "Drive 4 projection". It leaves out the load on the outputs and the devices' own capacitances.

| Net | Total (fF) | To its complement (fF) | Target (fF) | Limit (fF) |
|---|---|---|---|---|
| Q (master) | 22.19 | 2.58 | 18.8 to 21.6, 7.4 to 8.1 to the complement | 47.1 to 54.1, 18.4 to 20.3 |
| Q_N (master) | 23.98 | 2.58 | as Q | as Q |
| I (slave) | 22.73 | 3.00 | as Q | as Q |
| I_N (slave) | 23.75 | 3.00 | as Q | as Q |
| tail, master and slave | 15.98, 16.59 | | 7.0 | 17.6 |
| data, master and slave | 16.60, 17.31 | | 5.2 to 5.7 | 13.0 to 14.2 |
| hold, master and slave | 11.85, 11.95 | | 5.2 to 5.7 | 13.0 to 14.2 |
| degeneration, master A and B | 6.68, 5.37 | | 5.2 to 5.7 | 13.0 to 14.2 |
| degeneration, slave A and B | 6.33, 5.00 | | 5.2 to 5.7 | 13.0 to 14.2 |

The coupling between the wires of each output pair is a third of drive 2's, and every output lies within its limit but 0.6 to 2.4 fF above drive 2's wiring. The tail, data and hold nodes carry two to three times drive 2's wiring, because each joins twice the devices across two rows or more. The data nodes lie above the limit of the projection, which scaled every net alike, and the tails close to it. The divider holds 58 GHz after extraction all the same (div_sweep in "Divider benches"), and the nets above the target stand in signoff/pending. The lone cml_latch_4, with its outputs at the right edge, carries 15.76 fF on Q and 17.98 fF on Q_N (2.70 fF between them), 16.04 fF on its tail, 16.62 fF on its data node, 12.03 fF on its hold node and 6.68 fF and 5.37 fF on its degenerations (char/wiring.tcl on the same extraction).

### Rows

central_chain abuts cml_bias_2, cml_ef_2, cml_div2_2, cml_ef_2 and cml_div2_2, so one bias slice serves four logic slices. The first follower turns the L0 input A into the first divider's clock, and the second follower does the same for the first divider's I. The first divider's Q runs on track 2 through the second follower and ends at the second divider's left edge.

front58 abuts cml_bias_2, cml_ef_4, cml_div2_4, cml_ef_2 and cml_div2_2, the 58 GHz front of the plan. The drive 4 follower turns the 58 GHz input A into the clock of cml_div2_4, whose I and I_N feed only the cml_ef_2 at its right, so no slice lies between the divider and its load. That follower clocks cml_div2_2. The Q pair of cml_div2_4 runs on track 2 through cml_ef_2 and ends at the left edge of cml_div2_2. One bias slice serves the four logic slices.

| Pin | Direction | Level | Connects |
|---|---|---|---|
| A, A_N | input | L0 input | left pieces of track 1, to the first follower |
| I, I_N | output | L0 output | right pieces of track 1, from the second divider's slave |
| Q, Q_N | output | L0 output | right pieces of track 2, from the second divider's master |
| VB | inout | bias | the row's own bias slice |

The ports of both rows are alike. abutment_array has A and A_N as the rows do and I and I_N from its tenth divider ("Abutment array"), and its VB is the one line that all its bias slices drive.

## Using the slices

### Port levels

Logic is differential, one pair per signal. Two levels are used. L0 is the collector level, from VCC down by the swing, and L1 is L0 shifted down by one VBE in an emitter follower. Pairs that sit over a tail take L1 inputs, and pairs that sit over another pair take L0 inputs, so that no npn13G2 sees more than 1.6 V of VCE. An L1 input on an upper pair would put two VBE (about 1.8 V) across its off device, and an L0 input on a clock pair would leave about 2 V across the tail below it.

| Port class | Pins | Low | High |
|---|---|---|---|
| L0 input | A, A_N of followers and rows, D, D_N of latches | VCC - 0.3 V | VCC |
| L1 input | CLK, CLK_N of latches and dividers | VCC - 1.22 V | VCC - 0.92 V |
| L0 output | Q, Q_N of latches, I, I_N, Q, Q_N of dividers and rows | VCC - 0.2 V or lower | VCC - 0.05 V or higher |
| L1 output | Y, Y_N of followers | VCC - 1.1 V or lower | VCC - 1.0 V or higher |
| bias | VB | set by cml_bias_2 | |

These are the levels of signoff/cml.toml, with which the logic check drives each input and judges each output. An input is driven between its two levels, and an output passes when its low level lies at or below the first figure and its high level at or above the second. An L0 output feeds L0 inputs or a follower, and only a follower's output, or the clock that a latch passes on, feeds a clock pair. The nominal swing and its limits are given under "Swing".

A divider's clock follower divides a sine of the library's drive, 250 mV peak to peak on each wire through 150 ohm, only between the two ends of its sensitivity curve at 250 mV ("Input sensitivity"): cml_div2_2 from 1.54 GHz and cml_div2_4 from 3.22 GHz at tt. A slower clock must have square edges, such as a CML output, with a slew inside the 2 to 40 ps of the Liberty tables.

Each L0 output drives at most its load budget from `template/slice.tcl`: two upper-pair bases on each wire, each pair with its collectors on VCC and its emitters over a clock device held on and a degenerated tail, and 40 um of pair wire (3.0 fF to ground and 3.5 fF between the wires). Each L1 output drives at most two pair bases on each wire, each pair on a degenerated tail of its own with its collectors on VCC, and 40 um of pair wire. The swing bench holds every output with its budget, and the toggle benches and every divider bench of cml_div2_2 measure with it. cml_div2_4 is the exception. It drives only the follower abutted to its right, and its benches load it with that extracted slice ("Divider benches"), except div_sweep_4_budget, which measures it with the budget.

No gain multiplies the base-collector capacitance of a budget pair, because its collectors are on VCC. A real upper pair with its collectors on its load resistors, such as the data pair of a latch, is a heavier load than the L0 budget. Every L1 output of the library drives a clock pair, and a divider's clock pins are a heavier load than the L1 budget (CLK of cml_div2_2 is 43.7 fF in lib/cml_tt_3p30V_25C.lib). Under either heavier load a cell reaches a lower frequency than its page gives for the budget. A divider's own maximum input frequency is measured through the follower of its drive, so a follower that clocks a divider is rated by the divider's figure.

### Tracks

The four through tracks are Metal2 pairs at the heights of the template. The true wire of a pair (A, Q) runs on the lower wire of its track and the complement 0.8 um above it. A slice that takes a pair in or out cuts the track and labels both pieces, and a track that a slice does not use runs through it edge to edge.

| Cell | Track 1 | Track 2 | Track 3 | Track 4 |
|---|---|---|---|---|
| cml_bias_2 | through | through | through | through |
| cml_ef_2, cml_ef_4 | A in at the left, Y out at the right | through | through | through |
| cml_latch_2 | CLK through | D in at the left, Q out at the right | through | through |
| cml_latch_4 | CLK in at the left and out again at the right | D in at the left, Q out at the right | none | none |
| cml_div2_2 | CLK in at the left, I out at the right | Q out at the right, open at the left | feedback, 3 um inside both edges | through |
| cml_div2_4 | CLK in at the left, I out at the right | Q out at the right, open at the left | none | none |

Tracks 3 and 4 therefore end at a drive 4 latch or divider, and track 3 ends at cml_div2_2. No row of the library uses track 3 or 4 for a signal yet.

### Neighbours

Abutment joins the tracks of neighbouring slices, and on track 1 it joins an output or a passed-on clock of the left slice to an input of the right one. Some pairs of slices must therefore not abut, because that output and input are of different levels.

| Left slice | Right slices not allowed | Reason |
|---|---|---|
| cml_div2_2, cml_div2_4 | cml_latch_2, cml_latch_4, cml_div2_2, cml_div2_4 | the divider's L0 output I would reach a clock pair, which takes L1, and leave about 2 V across its tail |
| cml_ef_2, cml_ef_4 | cml_ef_2, cml_ef_4 | the follower's L1 output Y would drive a follower, whose emitter would sit two VBE under VCC with 1.8 V to 2.1 V of VCE |
| cml_latch_2, cml_latch_4 | cml_ef_2, cml_ef_4 | the latch passes its L1 clock on to the right edge, where it would drive a follower as above |

A divider may therefore have only a follower (cml_ef_2, cml_ef_4) or a bias slice on its right. On its left it takes its clock from a follower, from a latch that passes the follower's clock on, or through a bias slice. Every allowed pair of neighbours is drawn in abutment_array and passes DRC there, and the forbidden pairs stand in signoff/pending with no DRC run on them.

### Bias slices

The VB line runs edge to edge through every slice, so all bias slices of a row drive the same line. A tail follows its local VEE at about 5 uA per mV with its 0.4 V of degeneration (2 mA over 0.4 V), so the VEE difference between a bias slice and a tail that it serves must stay at most 10 mV, which moves the tail by 2.5%. One cml_bias_2 therefore serves at most four neighbouring logic slices, and a row holds one bias slice for each run of at most four logic slices, with its rails fed at both ends.

Both rows of the library hold four logic slices on one bias slice. In `signoff run signoff/cml.toml` at 56226bb the rail bench gives at most 0.644 mV of VEE difference in them (front58, slow), and the tail bench gives tail currents between 0.9973 and 1.0032 of the reference with six drive 2 tails on one VB line ("Tail bias"). front58, with two drive 4 slices among its four, draws 27.9 mA from VEE at tt against the 19.6 mA of central_chain. The resistance of the VB line itself is not modelled in either bench. The line carries only the tails' base currents.

### Placing a row

Each slice is a block (CLASS BLOCK in its LEF) of its own width, a multiple of 2.4 um, and 48.0 um high. Rows are placed by abutment, with the slices' edges touching and no gap, and are listed as cells of their own so that signoff checks every junction. A row's pins are those of its end slices, its inputs at the left edge and its outputs at the right edge.

Magic writes each LEF with `lef write -pinonly`, so a pin holds only the labelled end of its net at the slice edge: a 0.3 um square of Metal2 on its track wire for each pin of a pair, and a 0.3 um piece of the Metal4 line at the left edge for VB. The rest of every net lies under OBS, from GatPoly to TopMetal2. `make route_pins` (part of `make test`) places each LEF as a macro in an OpenROAD floorplan with the kit's platform files, routes its signal pins to die pins (`checks/route_pins.tcl`), and fails unless every connection lands on an edge stub of its own net (`checks/route_judge.tcl`). The floorplan leaves 40 um of die around the macro, takes inputs and VB from the left edge and outputs to the right, and routes on Metal2 to Metal5. An edge stub is a pin shape that touches the left or right side of the cell and reaches no further in than the template's 1.2 um side keep-out, and a wire lands where it overlaps a pin shape or ends on its edge. The check also fails on a pin shape that is no edge stub, a wire on another net's pin, an unrouted net and any violation that detailed routing leaves. In `make route_pins` at fc6206c every cell passes, central_chain and front58 with 7 connections each (A, A_N, I, I_N, Q, Q_N and VB). The same script on the LEF of central_chain as Magic wrote it before `-pinonly` (971e9b1) lands A and A_N on the follower's base stubs 42 um and 52 um in from the left edge, I_N on a Metal3 bus inside the second divider and I, Q and Q_N on Metal3 risers of its loads, and fails. The fault lef_whole_net_pins of signoff/cml.toml plants that writer in a copy and requires the route check of central_chain to fail.

## Slice template

Every cell is a block of one height, drawn on the numbers of `template/slice.tcl`. That file is a Tcl dict that the generators, the benches and the macro assembler read. Its lengths are in um from the bottom left corner of a slice.

| Item | Value |
|---|---|
| slice height | 48.0 um |
| width grid | 2.4 um |
| side keep-out | 1.2 um on each side, no drawn shape but the rails, the VB line and the through tracks |
| VCC rail | TopMetal2, y 36.0 to 48.0 um, full width |
| VEE rail | TopMetal1, y 0.0 to 12.0 um, full width |
| tail-bias line VB | Metal4, centred at y 14.0 um, 1.0 um wide, full width |
| pair wires | 0.3 um wide at 0.8 um pitch, horizontal on Metal2, vertical on Metal3, 2.4 um between pairs |
| pair shield length | 20.0 um, the longest run of two neighbouring pairs side by side without a VEE-tied shield between them |
| latch output pair, drive 4 | 1.6 um of clear space between the wires, down to the pair pitch only over the last 4.0 um before the track |
| through tracks | four pairs on Metal2, lower wires at y 26.0, 28.4, 30.8 and 33.2 um, upper wires 0.8 um above |
| ptap strip | pSD diffusion from y 0.2 to 1.0 um, Metal1 to 1.6 um, stacked to TopMetal1 every 4.8 um |
| npn ring tie | on each side of every npn13G2's ring, from the device origin: psubdiffcont x 2.75 to 3.05 um, y -2.5 to +2.9 um; Metal1 strap x 2.65 to 3.15 um, y -2.6 to +3.0 um; Metal1 tie-down of the strap's width from the ptap diffusion (or from the strip of the npn below) up to the strip; at least 16 substrate contacts on each side |
| load budget per L0 output | 2 upper-pair bases, each pair with its collectors on VCC over a clock device held on and a degenerated tail, and 40 um of pair wire (3.0 fF to substrate and 3.5 fF between the wires) |
| load budget per L1 output | 2 pair bases, each pair on a degenerated tail of its own with its collectors on VCC, and 40 um of pair wire as for L0 |

No generator reads the shield length or the drive 4 pair spacing. No shield is drawn, the through tracks run 2.4 um apart without one, and the drive 4 generators draw the pair spacing from numbers of their own. The template also holds the supply range, the swing limits, the VBE of an npn13G2 at 2 mA (0.915 V), the tails' degeneration voltage and nominal current, and the npn13G2 model limits, which the sections below give.

Rails, the VB line and any through track that a cell leaves whole run edge to edge, so slices join by abutment. Every npn13G2 is the kit's own layout from sg13g2_pr, placed unchanged with its substrate ring tied on both sides to the ptap strip (`slice::npn`, `slice::npn_tie_down` and `slice::npn_tie_between` in `magic/lib/slice.tcl` read the ring tie from the template). The ring tie's contact strip lies on the kit's ring on each side of the device, and the strap and tie-down lie over it. Resistors are rppd from Magic's generator with `bar 0`, and the GDS writer adds EXTBlock over each rppd body.

The template holds one load_budget entry (bases and pair wire) for both levels, and the load_budget subcircuit of `benches/swing.sp` draws it in the L0 form (level=0) and the L1 form (level=1). The load budget's capacitances are those of a 0.3 um Metal2 wire in the kit's Magic extraction rules (area and fringe to substrate, sidewall to the other wire of the pair at 0.5 um).

When Magic writes a slice's GDS, it prints "CIF error in cell CELL, layer PSD: parent and child disagree on CIF" twice for each npn13G2 (build/log/CELL.magic.log), once for each ring tie. The slice paints a psubdiffcont strip on each side of the kit cell's ring, 2.75 to 3.05 um from the device origin. Magic generates the slice's own pSD from the slice's paint alone, and the tech file's pSD rule for a substrate tie grows the diffusion by 30 nm and removes what falls in the guard-ring halo of an npn, which only the kit cell carries. The slice alone therefore gives each strip a pSD piece of 0.36 um by 5.46 um, where the slice with the kit cell gives none, and Magic reports the difference and writes the piece. Reading the kit cell writable leaves both messages, so they do not come from the read-only import.

The written GDS is right, because each such piece lies inside the kit cell's own pSD ring, so the pSD mask is the kit's. `make kit_psd` (part of `make test`) runs `checks/kit_psd.py` (KLayout) on every built layout. For every npn13G2 it compares the pSD of the layout's own cells inside the device outline with the kit cell's pSD there, it compares the written npn13G2 with the kit's sg13g2_pr.gds layer by layer, and it requires each feedback box of the Magic log to be one of those pieces. In `make kit_psd` on the layouts of fc6206c, each of the 538 devices of the ten layouts carries two pieces of 1.9656 um2 (3.9312 um2 together), none reaches beyond the kit's pSD, and the pSD XOR inside each outline is 0. The written npn13G2 equals the kit's cell on every layer, and each of the 146 feedback boxes in the slice logs is one of those pieces. signoff's drc and lvs pass on every written GDS.

### Ring tie check

LVS sees one substrate net and no kit DRC rule asks for a tie on each side of a ring, so `signoff run` passes a ring that is tied on one side only. `make ring_ties` (part of `make test`) therefore counts, in each built GDS, the substrate contacts (Cont on Activ inside pSD) on the kit ring of every npn13G2 in the hierarchy, left of the ring's opening and right of it in the device's own frame (`checks/ring_ties.py`, KLayout). `checks/ring_ties.tcl` fails a layout when either side of any ring holds fewer contacts than the template's count, when it holds no npn13G2, or when the layout or a line of the counter cannot be read, and writes one line per ring to `build/ring_ties.txt`. The template's 16 is what the 5.4 um strip holds: Magic cuts it into 0.16 um contacts at 0.18 um spacing, and floor((5.4 + 0.18) / 0.34) = 16. In `make ring_ties` at 56226bb every ring of the ten layouts has 16 contacts on each side (2 rings in cml_ef_2, 4 in cml_bias_2, 7 in cml_latch_2, 14 in cml_div2_2, 4 in cml_ef_4, 14 in cml_latch_4, 28 in cml_div2_4, 36 in central_chain, 52 in front58, 377 in abutment_array). The tests build cml_ef_2 from two patched copies of the sources: Q1 without its left tie, the mutation that `signoff run` passed at review, and Q2 with its right strip one contact pitch shorter (15 contacts). The check fails both.

## Supply

| Item | Value |
|---|---|
| VCC | 3.3 V nominal, 3.135 V to 3.465 V |
| VEE | 0 V, the substrate |
| tail current | 2 mA nominal for drive 2, 4 mA for drive 4 |
| tail degeneration | 0.4 V across rppd |

## Swing

The single-ended swing is 0.30 V nominal and must lie between 0.25 V and 0.35 V at every output, with its load budget on it, at both corners and over the VCC range. Swing, not tail current, is held constant. cml_bias_2 sets the tail current through 1/R of rppd, so tail current times an rppd load stays nearly fixed over the corners ("cml_bias_2").

| Cell | tt 3.135 V | tt 3.3 V | tt 3.465 V | slow 3.135 V | slow 3.3 V | slow 3.465 V |
|---|---|---|---|---|---|---|
| cml_ef_2 | 0.293 | 0.298 | 0.302 | 0.256 | 0.261 | 0.266 |
| cml_latch_2 | 0.316 | 0.322 | 0.326 | 0.281 | 0.287 | 0.292 |
| cml_div2_2, I and Q | 0.312 | 0.318 | 0.322 | 0.276 | 0.282 | 0.287 |
| central_chain, I and Q | 0.312 | 0.318 | 0.323 | 0.276 | 0.282 | 0.287 |
| cml_ef_4 | 0.293 | 0.298 | 0.302 | 0.256 | 0.261 | 0.266 |
| cml_latch_4 | 0.317 | 0.323 | 0.327 | 0.282 | 0.288 | 0.293 |
| cml_div2_4, I and Q | 0.312 | 0.318 | 0.322 | 0.276 | 0.283 | 0.288 |
| front58, I and Q | 0.312 | 0.318 | 0.323 | 0.276 | 0.282 | 0.287 |

These are the swings in V of the swing bench (`benches/swing.sp`, extracted netlists) in `signoff run signoff/cml.toml` at 56226bb, each the least of the cell's output wires. The other wires of a cell lie at most 0.5 mV above it. cml_ef_2 is driven by a slice pair with 2 mA rppd loads, cml_latch_2 is held transparent with its data from the same pair, and every output carries its load budget (for the latch, two upper-pair bases on each wire and the pair wire). The dividers are clocked at 2.5 GHz on L1 levels, and the rows take the driving pair at their input, each on a bias slice of its own. A divider's power-up state is not set, so its levels are averaged over the half periods that follow its first rising output crossing after settling.

## Headroom

The model limits of the npn13G2 are 1.6 V collector-emitter, 1.6 V base-emitter and 5.1 V reverse base-collector, with at most 3 mA of collector current for one emitter. Every stage is arranged so that no device passes 1.6 V of VCE at 3.465 V. Pairs over a tail take L1 inputs, so the tail sits at about VCC - 1.9 V. The beta helper of cml_bias_2 drops its excess voltage across an rppd collector resistor, and the emitter-follower sinks are rppd.

The headroom bench (`benches/headroom.tcl`) solves the operating point of every npn13G2 of every cell in each input state at 3.465 V (`benches/headroom_states.tcl`) and writes one line per device and state to headroom.csv in its run folder, 339 lines in `signoff run signoff/cml.toml` at 56226bb. A drive 4 cell is solved in the states of its drive 2 version, and front58 in those of the central chain.

| Cell | States | Largest VCE tt (V) | Largest VCE slow (V) | Largest VBC tt (V) | Largest VBC slow (V) | Device with the largest VCE |
|---|---|---|---|---|---|---|
| cml_bias_2 | 1 | 1.42 | 1.35 | 0.57 | 0.54 | Q2 |
| cml_ef_2 | 2 | 1.22 | 1.19 | 0.30 | 0.30 | the follower on the low input |
| cml_ef_4 | 2 | 1.22 | 1.19 | 0.30 | 0.30 | the followers on the low input |
| cml_latch_2 | 3 | 1.22 | 1.25 | 0.59 | 0.62 | off clock device in hold (tt), tail Q7 (slow) |
| cml_latch_4 | 3 | 1.22 | 1.25 | 0.59 | 0.62 | off clock device in hold (tt), tail Q7 (slow) |
| cml_div2_2 | 2 | 1.18 | 1.25 | 0.44 | 0.50 | tail Q7 |
| cml_div2_4 | 2 | 1.18 | 1.25 | 0.44 | 0.50 | tail Q7 |
| central_chain | 2 | 1.42 | 1.35 | 0.57 | 0.54 | Q2 of its bias slice |
| front58 | 2 | 1.42 | 1.35 | 0.57 | 0.54 | Q2 of its bias slice |

These are the figures of headroom.csv from the headroom bench on the extracted netlists in `signoff run signoff/cml.toml` at 56226bb (tt at 25 C, slow at 85 C, both at 3.465 V). The largest VBC of each latch and divider is on Q6, the clock device under the hold pair, in a transparent latch. The largest VCE of the library is 1.42 V (cml_bias_2 Q2, tt) and the largest reverse base-collector voltage 0.62 V (Q6 of cml_latch_2 and cml_latch_4, slow), against 1.6 V and 5.1 V. The drive 4 cells come within 1 mV of their drive 2 versions on every figure, because each of their devices carries the current of one drive 2 device. A divider's loop has no DC input, so in both clock states its operating point is the balanced one, with each output at the middle of its swing.

## Current density

Every rppd resistor is held to the current limits of the SG13G2 Process Specification. The em bench (`benches/em.tcl`) runs each cell in the states of the headroom bench at 3.465 V, with a 0 V source in series with one end of every resistor in a copy of the extracted netlist, and keeps each resistor's largest current over the states. The body width and the contacts and Via1 at each end are counted in the resistor's rppd cell in `build/gds/CELL.gds` by `benches/lib/rppd_ends.py` (KLayout), and a netlist resistor is matched to its cell by w and l. Where two cells have the same w and l the weaker counts are used, and a resistor that matches no cell fails the bench. A resistor's em_ratio is the largest of its current over the body limit, over the contacts of its weaker end and over the Via1 of its weaker end, and must not exceed 1. The bench writes one line per resistor to em.csv in its run folder, 100 lines in `signoff run signoff/cml.toml` at 56226bb.

| Limit | Value | Specification |
|---|---|---|
| rppd body | 1.2 mA per um of width | section 2.8 |
| Contact | 0.3 mA per contact | section 2.15 |
| Via1 | 0.4 mA per via | section 2.15 |

| Cell | Resistor (nets) | w, l (um) | Contacts, Via1 per end | Current tt (mA) | em_ratio tt | Current slow (mA) | em_ratio slow |
|---|---|---|---|---|---|---|---|
| cml_ef_2 | emitter sinks (Y, Y_N to VEE) | 3.2, 13.3 | 9, 7 | 2.303 | 0.853 | 2.098 | 0.777 |
| cml_bias_2 | reference degeneration (er to VEE) | 3.2, 2.2 | 9, 7 | 2.162 | 0.801 | 1.814 | 0.672 |
| cml_bias_2 | helper collector (VCC to hc) | 3.2, 5.3 | 9, 7 | 2.158 | 0.799 | 1.804 | 0.668 |
| cml_bias_2 | VCC to s | 1.5, 8.4 | 4, 3 | 0.788 | 0.656 | 0.777 | 0.648 |
| cml_bias_2 | b to VEE | 0.85, 8.6 | 2, 2 | 0.318 | 0.530 | 0.275 | 0.459 |
| cml_bias_2 | four of the VCC chain | 0.5, 9.65 | 1, 1 | 0.130 | 0.432 | 0.119 | 0.395 |
| cml_bias_2 | b to m | 0.85, 9.8 | 2, 2 | 0.189 | 0.315 | 0.159 | 0.265 |
| cml_latch_2 | tail degeneration (emitter to VEE) | 3.2, 2.2 | 9, 7 | 2.181 | 0.808 | 1.832 | 0.679 |
| cml_latch_2 | loads (VCC to Q, Q_N) | 3.4, 1.72 | 10, 8 | 2.166 | 0.722 | 1.803 | 0.601 |
| cml_ef_4 | four emitter sinks (Y, Y_N to VEE) | 3.2, 13.3 | 9, 7 | 2.303 | 0.853 | 2.098 | 0.777 |
| cml_latch_4 | two tail degenerations R3A, R3B | 3.2, 2.2 | 9, 7 | 2.180 | 0.807 | 1.831 | 0.678 |
| cml_latch_4 | four loads R1A, R1B, R2A, R2B | 3.4, 1.72 | 10, 8 | 2.165 | 0.722 | 1.801 | 0.601 |
| cml_div2_4 | four tail degenerations | 3.2, 2.2 | 9, 7 | 2.178 | 0.807 | 1.827 | 0.677 |
| cml_div2_4 | eight loads | 3.4, 1.72 | 10, 8 | 1.086 | 0.362 | 0.908 | 0.303 |

These are the figures of em.csv from the em bench in `signoff run signoff/cml.toml` at 56226bb (tt at 25 C, slow at 85 C, both at 3.465 V). The end contacts set every ratio, and the Via1 of the 1.5 um resistor give the same limit as its contacts. cml_bias_2 is run with VB unloaded, so its helper collector resistor carries no tail base current in the bench. Every resistor of a drive 4 cell is the drive 2 rppd of its place and carries the current of one drive 2 resistor, within 0.2%.

A divider's loads carry half a tail in the bench (cml_div2_2 1.087 mA at tt), because its loop rests at the balanced operating point in a DC state. The same load carries a whole tail in a latch, so the latch rows above give the load's em_ratio when the divider switches. The central chain and front58 reach the figures of their own slices, and the largest em_ratio of front58 is the 0.853 of the four sinks of its cml_ef_4.

DC wires are not checked yet. The bench reads no collector, emitter or rail path on Metal1 to TopMetal2, nor the vias along them, and no other resistor type than rppd (a netlist with rsil or rhigh fails the bench).

The generators are drawn to the same limits (1 mA per um of Metal1 wider than 0.36 um, 2 mA per um of Metal2 to Metal5, 0.4 mA per via). The collector strip of the kit's npn13G2 is 1.85 um of Metal1, so a collector that carries a tail or follower current takes a Via1 field on the strip itself and leaves on Metal2 or Metal3 (cml_ef_2, cml_latch_2, the helper and reference devices of cml_bias_2). The follower current of cml_bias_2 reaches its reference diode on Metal3, and its reference current runs on 0.8 um or wider Metal2 and Metal3 with via fields of four or more cuts. These widths follow from the drawing, and no bench checks them.

## Supply rails

The extraction that signoff simulates holds no wire resistance, so the rail bench (`benches/rail.tcl`) adds the rails itself. It runs two rows, the central chain and the 58 GHz front (front58). It netlists each row with xschem, places its slices left to right in the schematic's instance order at the widths of their committed LEFs, and gives every slice a VEE node and a VCC node of its own. Neighbouring nodes are joined by lumped resistors of the template's rails (VEE on 12 um of TopMetal1, VCC on 12 um of TopMetal2), and both ends of each rail are held at the supply. The sheet resistance is read from the kit's ITF file (`libs.tech/parasitics/itf/sg13g2_typ.itf`, 18 and 11 mohm per square) and raised with the temperature coefficients of the SG13G2 Process Specification, section 2.13 (3700 and 3800 ppm/K from 27 C).

Each slice's current is lumped where it meets the rail. VCC is taken at the slice centre, and the VEE of cml_ef_2 and cml_ef_4 likewise, because their sinks end on the ptap strip. cml_bias_2 is lumped at the VEE foot of its reference degeneration R9 (34.8 um from its left edge), where VB is referred to VEE. Every divider tail reaches TopMetal1 through the stack of its degeneration, and the divider's current is shared equally between its tails. The bench takes these points from the latch library (`magic/lib/latch.tcl`), the columns of the latch bodies and the origins of the drive 4 divider's master and mirrored slave.

| Divider | Tail degeneration | Column | Position in the cell (um) |
|---|---|---|---|
| cml_div2_2 | master R3, slave R3 | fourth of each body | 27.6, 63.6 |
| cml_div2_4 | master R3A, R3B | k1, k0 from x0 = 4.8 | 15.6, 8.4 |
| cml_div2_4 | slave R3A, R3B | k1, k0 from x0 = 91.2, mirrored | 80.4, 87.6 |

vee_offset_mv is the VEE difference between the bias reference and each tail, printed for every tail of both rows in both DC states of the clock input, and the locked rail row judges every value. The bench's log reports for each row the state that draws the most current, its worst tail and the tail farthest from the reference, and rail.csv in the run folder holds the slice currents and the tails of both states. The bench fails when the ladder's node voltages and the superposition of the simulated slice currents on the same rail differ by more than 0.1%, or when a cell of a row has no rail points.

| Row | Tail | Position (um) | Offset tt (mV) | Offset slow (mV) |
|---|---|---|---|---|
| central_chain | first divider, master | 90.0 | 0.336 | 0.342 |
| central_chain | first divider, slave | 126.0 | 0.374 | 0.382 |
| central_chain | second divider, master | 183.6 | 0.020 | 0.019 |
| central_chain | second divider, slave | 219.6 | 0.388 | 0.398 |
| front58 | drive 4 divider, master R3B | 80.4 | 0.544 | 0.553 |
| front58 | drive 4 divider, master R3A | 87.6 | 0.566 | 0.575 |
| front58 | drive 4 divider, slave R3A | 152.4 | 0.554 | 0.562 |
| front58 | drive 4 divider, slave R3B | 159.6 | 0.530 | 0.538 |
| front58 | second divider, master | 214.8 | 0.062 | 0.066 |
| front58 | second divider, slave | 250.8 | 0.629 | 0.644 |

These are the figures of the rail bench on the extracted netlists in `signoff run signoff/cml.toml` at 56226bb (tt at 3.3 V and 25 C, slow at 3.135 V and 85 C), in the clock-high state, which draws the most current. A later `signoff sim signoff/cml.toml rail` in the same build printed the same figures. The two clock states differ by at most 0.12 uV (rail.csv). The central chain draws 19.6 mA from VEE at tt and 16.3 mA at slow, and front58 27.9 mA and 23.3 mA. At tt the rail of the central chain is 0.339 ohm over 228 um, and its highest point, 0.88 mV at 126 um, is close to the I R / 8 of 0.83 mV for an evenly spread load. front58's rail is 0.386 ohm over 259.2 um, and its highest point, 1.35 mV at 87.6 um, lies at the I R / 8 of 1.35 mV.

In front58 the tail farthest from the bias reference is the slave tail of the second divider at 250.8 um, which also has the largest offset of the row. Of the drive 4 divider's tails the slave's R3B at 159.6 um lies farthest from the bias slice (0.530 mV at tt, 0.538 mV at slow), and its master's R3A at 87.6 um, nearest the rail's highest point, has the largest offset (0.566 mV and 0.575 mV). Every offset is under 7% of the 10 mV limit. The VB line on Metal4, the spread of TopMetal sheet resistance between wafers (up to 21 mohm per square) and the demonstrator macro are not modelled.

## Tail bias

The tail bench (`benches/tail.sp`) divides each tail's current by the reference current of its bias slice, and the specification allows 0.95 to 1.05. Tail and reference degeneration are the same rppd, so the bench compares their emitter voltages. One cml_bias_2 serves three plain tails with their collectors at VCC - 1.85 V and VCC - 1.95 V, a transparent cml_latch_2 and the two tails of cml_div2_2 with its clock high. A second serves cml_latch_4 and cml_div2_4, whose tails are judged against twice the reference, and central_chain and front58 each run on their own bias slice.

| Tails | Ratio tt | Ratio slow |
|---|---|---|
| plain tails at VCC - 1.85 V | 1.0032 | 1.0003 |
| plain tail at VCC - 1.95 V | 0.9997 | 0.9973 |
| cml_latch_2, cml_div2_2 | 1.0031 to 1.0032 | 1.0014 to 1.0015 |
| cml_latch_4, cml_div2_4 | 1.0031 to 1.0032 | 1.0014 to 1.0015 |
| central_chain, four tails | 0.9991 to 1.0027 | 0.9996 to 1.0021 |
| front58, the tails of cml_div2_2 | 0.9991 | 0.9996 |

These are the ratios of the tail bench in `signoff run signoff/cml.toml` at 56226bb. The worst is 1.0032, on the plain tails at VCC - 1.85 V at tt. A tail of cml_div2_2 carries 2.147 mA at tt and 1.753 mA at slow, and the tail pair of each latch of cml_div2_4 4.294 mA and 3.507 mA. The four degeneration nets of front58's drive 4 divider are alike and unnamed in its extracted netlist, so only its drive 2 divider is judged in the row. The same drive 4 layout is judged alone.

## Abutment array

abutment_array abuts 38 slices of cml_bias_2, cml_ef_2, cml_latch_2, cml_div2_2, cml_ef_4, cml_latch_4 and cml_div2_4, so that the DRC of the array covers every ordered pair of these slices, a slice beside a copy of itself included, that a legal circuit can hold. That is 33 of the 49 ordered pairs. The order is given below with one row for each clock that a follower makes, and the rows follow each other from left to right.

| Clock | Slices, left to right |
|---|---|
| CLOCK1, from A | cml_bias_2, cml_ef_2, cml_div2_2 |
| CLOCK2 | cml_ef_2, cml_div2_4, cml_bias_2 |
| CLOCK3 | cml_ef_4, cml_div2_2 |
| CLOCK4 | cml_ef_2, cml_bias_2, cml_latch_4, cml_div2_4 |
| CLOCK5 | cml_ef_4, cml_latch_2, cml_div2_4 |
| CLOCK6 | cml_ef_4, cml_bias_2, cml_latch_2, cml_bias_2, cml_div2_4 |
| CLOCK7 | cml_ef_2, cml_latch_4, cml_latch_2, cml_div2_2 |
| CLOCK8 | cml_ef_4, cml_latch_4, cml_div2_2, cml_bias_2, cml_bias_2 |
| CLOCK9 | cml_ef_4, cml_div2_4 |
| CLOCK10 | cml_ef_2, cml_latch_2, cml_latch_2, cml_latch_4, cml_latch_4, cml_bias_2, cml_div2_2 |

The other 16 ordered pairs cannot stand in a legal circuit, because track 1 of the left slice would drive an input of the wrong level in the right one ("Neighbours"). Each left slice has a row in signoff/pending, and no DRC run covers these junctions.

Through the tracks the array is a working circuit with one input pair and one output pair. The first follower turns A into the clock of the first divider, and each later follower turns the I of the divider before it into the clock of the latches and the divider that follow, so the ten dividers form a ripple counter. Each latch takes the Q of the divider before it, or the output of the latch before it, as data on track 2, and each divider leaves track 2 open at its left edge. The tenth divider's I is the output I, and its Q ends open at the right edge. The row splits into eight runs of neighbouring slices, each with one bias slice and at most four logic slices.

The dividers start with I low and Q high, and their clocks start low, so the first rising edge of A toggles all ten in turn and brings I high, and the next 511 rising edges leave it there. The logic check therefore runs the 24 vectors that signoff/cml.toml gives, A low and high in turn, and judges every step from the first, so it holds I to its start level and then to the high level that the ripple through the whole chain brings. In these 12 rising edges the first divider toggles 12 times, the second 6 times, the third 3 times, the fourth twice and the other six once each. No latch output reaches a port, so the logic check does not judge the latches. The extracted array holds 377 npn13G2 and 4.23 pF of wiring, and its logic run in `signoff run signoff/cml.toml` at 56226bb wrote its trace 28 s after its deck at tt and 41 s after at slow, with both corners and other checks running side by side. Every new slice is added to the array.

## Divider benches

The dividers are measured by two command benches, div_sweep (`benches/div_sweep.tcl`) and div_selfosc (`benches/div_selfosc.tcl`), which share `benches/lib/divider.tcl`. Each takes its divider cells on the command line, and builds one deck for each divider from the netlist that signoff hands it: a cml_bias_2 on VB, the follower of the divider's own drive (cml_ef_N for cml_div2_N) in front of the clock pair, and the divider with the load of its drive on each of I and Q. Every instance is wired by the port names of its subcircuit. The follower is driven from a differential sine of 250 mV peak to peak on each wire, centred on vdd - 0.15 V, through 150 ohm per wire. The loop starts from a symmetric operating point on which it can rest, so a pulse of 10 ps into I starts it. The pulse is half of the divider's tail current, the template's nominal tail times the drive over 2, which gives 1 mA at drive 2 and 2 mA at drive 4.

| Load | Drive | On each of I and Q |
|---|---|---|
| budget | 2 | the load budget of an L0 output from `template/slice.tcl`: two upper-pair bases on each wire, each pair with its collectors on VCC and its emitters over a clock device held on and a tail with the divider's own tail degeneration (read from the netlist, the rppd between VEE and the emitter of each device whose base is on VB), and 3.0 fF to ground and 3.5 fF between the wires for 40 um of pair wire |
| slice | 4 | the inputs of one extracted cml_ef_2 (A and A_N on the pair, VB on the bias line, Y and Y_N on the follower's own rppd sinks), the slice that sits at the right of cml_div2_4 in the 58 GHz front, with its input runs and its emitter load |

div_sweep also takes a load word after the cell (`tclsh benches/div_sweep.tcl cml_div2_4 budget`), which puts that load on I and Q in place of the load of the drive. A divider cell that is not a cml_div2 cell or has no subcircuit in the netlist, a missing follower of its drive, a drive without a load, a load word that names no load, more than one load word, and a bench with no cell are errors.

| Bench | Command | Cells | Rows |
|---|---|---|---|
| div_sweep | `tclsh benches/div_sweep.tcl cml_div2_4` | cml_bias_2, cml_ef_2, cml_ef_4, cml_div2_4 | div_fmax (tt), div_fmax_slow (stretch) |
| div_sweep_2 | `tclsh benches/div_sweep.tcl cml_div2_2` | cml_bias_2, cml_ef_2, cml_div2_2 | div_fmax_2 (29 GHz, both corners), div_fmax_2_58 and div_fmax_2_58_slow (stretch) |
| div_sweep_4_budget | `tclsh benches/div_sweep.tcl cml_div2_4 budget` | cml_bias_2, cml_ef_4, cml_div2_4 | none, a datasheet figure |
| div_selfosc | `tclsh benches/div_selfosc.tcl cml_div2_2 cml_div2_4` | cml_bias_2, cml_ef_2, cml_div2_2, cml_ef_4, cml_div2_4 | div_selfosc, on every value |
| div_lock | `tclsh benches/div_lock.tcl cml_div2_4` | cml_bias_2, cml_ef_2, cml_ef_4, cml_div2_4 | div_lock (tt, 30 mismatch samples) |
| div_sensitivity_2 | `tclsh benches/div_sensitivity.tcl cml_div2_2` | cml_bias_2, cml_ef_2, cml_div2_2 | none, a datasheet figure from the runs that `make sensitivity` keeps |
| div_sensitivity_4 | `tclsh benches/div_sensitivity.tcl cml_div2_4` | cml_bias_2, cml_ef_2, cml_ef_4, cml_div2_4 | none, a datasheet figure from the runs that `make sensitivity` keeps |

### Sweep points

The output is the differential I - I_N, and its edges are its rising zero crossings. The input edges are the rising zero crossings of the sine pair at the source. A point passes when:

| Rule | Value |
|---|---|
| Settling | 20.5 input periods |
| Judged window | the next 64 input periods |
| Edge spacing | every output edge lies two input periods after the one before (rounded to whole periods), from the last edge before the window to the first edge after it |
| Lock | the delays from each output edge in the window back to the input edge before it, as fractions of the input period, lie on an arc of at most 0.15 of the circle |
| Time step | at most 1/100 of the input period, checked on the trace |

The spread is taken on the circle, so a locked divider whose edges sit close to the input edges passes although their delays lie near 0 and near one period. A divider that runs free near half the input frequency keeps its edge spacing and fails the lock. A failed ngspice run, an error line in its log, or a missing, garbled or short trace stops the bench with an error, and is never a failed point.

### Search

The search starts at 5 GHz and steps up by 16 GHz to the first failure, then halves the interval between the last pass and the first failure five times, so it ends on a 0.5 GHz step after at most 18 points. fmax_in_ghz is the last pass, which lies below every failed point, and is 0 when 5 GHz fails. A search that finds no failure up to 197 GHz is an error. The bench writes every point with its verdict to div_sweep.csv in its run folder and the final step to div_sweep.step, and prints the step on standard error.

### Self-oscillation

div_selfosc holds both wires of the sine source at vdd - 0.15 V, runs 2 ns at a 0.1 ps step, and counts the rising edges of I - I_N in the second nanosecond. fosc_ghz is 0 when fewer than 8 edges are found or when any cycle swings less than 0.1 V differential, so that a ring from the start-up pulse that dies away is not counted. The bench runs its dividers one after the other in one run folder and prints, for each, a line that names the divider, its follower and its load (`div_selfosc: cml_div2_2 through cml_ef_2, budget load`) and then its fosc_ghz. The locked div_selfosc row judges every value, and the divider's datasheet takes the value under its own line.

### Results

These are the figures of the divider benches on the extracted netlists in the `signoff run signoff/cml.toml` of `make test` at f5f86ca, and of div_sweep_4_budget in `signoff sim signoff/cml.toml div_sweep_4_budget` of the same `make test`, since `signoff run` leaves it out because no row reads it. The phase is that of Q against I at the bench's highest locked point, negative where Q leads. Each corner runs on one core, and the two corners of a bench run side by side. The run times are the wall times of the slower corner in `signoff run` at 56226bb, with other checks running beside it.

| Bench and divider | tt | slow | Phase at tt, slow (ps) | Run time |
|---|---|---|---|---|
| div_sweep, cml_div2_4 with the slice load, fmax_in_ghz | 82 | 62 | -6.11, -8.08 | 80 s |
| div_sweep_4_budget, cml_div2_4 with the load budget, fmax_in_ghz | 71 | 53.5 | -7.06, -9.37 | 161 s |
| div_sweep_2, cml_div2_2 with the load budget, fmax_in_ghz | 49 | 37 | -10.25, -13.57 | 54 s |
| div_selfosc, cml_div2_2 fosc_ghz | 13.51 | 11.45 | | 31 s, both dividers |
| div_selfosc, cml_div2_4 fosc_ghz | 27.32 | 21.26 | | |

At 56226bb, before cml_ef_2 was drawn with balanced inputs and the drive 4 clock wire moved, div_selfosc gave 27.41 GHz and 21.33 GHz for cml_div2_4 and 13.5 GHz and 11.45 GHz for cml_div2_2, and every fmax_in_ghz was the same.

cml_div2_4 holds the 58 GHz of the specification at tt after extraction, and at slow as well, where the row is a stretch row. The drive 4 projection of the next section gave 81 GHz at tt and 61 GHz at slow with drive 2's wiring on every net, one search step from the drawn divider, whose outputs carry a little more than drive 2's wiring and whose inner nodes carry two to three times as much. cml_div2_2 meets the 29 GHz that it takes in the chain at both corners and misses 58 GHz at tt after extraction, which its stretch rows print in every run. On the schematic netlists div_sweep_2 gave 73.5 GHz at tt and 54 GHz at slow for cml_div2_2 (`signoff sim signoff/cml.toml div_sweep_2 --schematic`, recorded in the shared notes on divider speed), and div_selfosc gave 20.91 GHz and 16.94 GHz of self-oscillation (recorded with commit 15b0c32).

Over the 30 mismatch samples of the div_lock row at tt, and on the input sensitivity curves, the benches give the figures below (`tclsh benches/div_lock_search.tcl` in `make lock` at 4ba9172, kept in doc/div_lock, and div_sensitivity_2 and div_sensitivity_4 in `make sensitivity` at 55f64b9, kept in doc/sensitivity). cml_div2_4 locks at 58 GHz in all 30 samples, which the div_lock row judges in every `signoff run`.

| Divider | Samples locked at fmax_in | All 30 locked up to | Divides a 250 mV sine, tt | Divides a 250 mV sine, slow | Least amplitude on the grid, tt and slow |
|---|---|---|---|---|---|
| cml_div2_2 | 21 of 30 at 49 GHz | 46 GHz | 1.54 to 48.82 GHz | 1.72 to 37.24 GHz | 19.7 mV and at most 4 mV, both at 22.6 GHz |
| cml_div2_4 | 10 of 30 at 82 GHz | 77.5 GHz | 3.22 to 82.10 GHz | 3.29 to 61.95 GHz | 31.0 mV and 18.2 mV, both at 45.3 GHz |

The nominal fmax_in of each divider holds in a third to two thirds of the samples, so a block should plan on the all-samples figure. Each divider's figures are those of its own load, the load budget for cml_div2_2 and the slice load for cml_div2_4. The upper end of each 250 mV range is fmax_in found by another search path, within 0.2 GHz of div_sweep's figure.

`make div_compare` checks the search against a linear sweep in 0.25 GHz steps from 5 GHz on the extracted netlists at tt, and the self-oscillation against ngspice's own measurement of ten periods of Q at a 0.05 ps step. It writes doc/div_sweep_compare.txt and takes about ten minutes on three cores, so CI does not run it. The report committed with 9e39890 gives 49 GHz for both the search and the linear sweep, whose first failure is 49.25 GHz, and 13.5 GHz for both self-oscillation figures (0.035% apart). Its runs took 434 s in all.

### Input sensitivity

div_sensitivity (`benches/div_sensitivity.tcl`) finds the least amplitude of the sine source at which a divider stays locked, at frequencies from 1 GHz to past its fmax_in. The deck, the load and the point judgement are those of div_sweep, and only the amplitude changes. It is the amplitude of the source behind 150 ohm on each wire, the quantity that the sweep holds at 250 mV.

| Step | Rule |
|---|---|
| Frequencies | 1 GHz times 2^(k/2), two per octave, two at a time in child runs of their own |
| Amplitude at one frequency | 512 mV first, and no least amplitude when it does not lock. Then six halvings on a log scale between 4 and 512 mV, and 4 mV itself when every halving locks (bound at_most). The last step is a factor of 1.08 |
| End of the grid | the first frequency past the curve's low point of 250 mV or less that needs more than 250 mV or does not lock. A grid that has not ended by its twentieth point is an error |
| Crossings of 250 mV | both grid points around each crossing are run again at 250 mV and must agree with the grid, then five halvings in frequency on a log scale (a last step of a factor of 1.011) give lowest_ghz and highest_ghz |

The bench prints lowest_ghz, highest_ghz and least_mv_min, writes the curve to div_sensitivity.csv and every point of every search to div_sensitivity_points.csv, and keeps each search's decks, logs and traces in a child folder of its run folder.

Its children ran for 111 minutes in all in `make sensitivity` at 55f64b9 (17 and 18 minutes at tt and slow for div_sensitivity_2, 24 and 52 minutes for div_sensitivity_4), and in CI beside the other runs of `make test` the slow corner of div_sensitivity_4 ran past the 30 minutes that signoff/cml.toml gives it, so CI does not run them. `make sensitivity` runs both benches with `signoff sim` at both corners and then `benches/keep_sensitivity.tcl`, which copies each run's output (as output.txt), command (command.txt), corner header, curve and points into doc/sensitivity/BENCH/CORNER, with the checkout's path written as . and the kit's as $PDK_ROOT, and writes doc/sensitivity/inputs.txt. That record names the revision and holds the SHA-1 of each input of the runs: benches/div_sensitivity.tcl, benches/lib/divider.tcl, benches/lib/ngspice.tcl and the extracted netlist of each cell of the benches. The keeper refuses a run that lacks a file or a figure, or whose netlist is not the extracted netlist as it is now. The unit tests (tests/test_kept_sensitivity.tcl) fail when an input has changed since the kept runs, when the record lacks an input or names one that the benches no longer read, when a kept header is not that of its corner in signoff/cml.limits.toml, and when a kept command is not the bench's command in signoff/cml.toml. A change to the dividers' layouts or to the benches therefore fails CI until `make sensitivity` runs again and its runs are committed. The record does not cover the kit's model files or signoff itself. The same tests simulate one point of the kept cml_div2_2 curve at tt again on the extracted netlists, 11.31 GHz at its least amplitude and at the last amplitude below it that the search ran, and require the first to lock and the second not to.

`make sensitivity` at 55f64b9 took 30 minutes on eight cores, with the four corners side by side and two children each. The slow corner of div_sensitivity_4 took longest, 29.7 minutes, of which the last 13 ran beside a CI run. That is within a minute of the 30 minutes that signoff/cml.toml gives each corner of the bench, so `make sensitivity` wants the machine to itself. Every curve and every point of its searches is the same as in the runs from which the pages were written before (`make` in the working tree of 2d1961b). The kept files were written again from the same runs by `tclsh benches/keep_sensitivity.tcl` at e9533fb, when the keeper began to write the paths as above; the record's inputs did not change, and the keeper found the runs on the extracted netlists as they are.

`make` draws each divider's curve at tt and slow from the kept runs with `benches/plot_sensitivity.tcl`, which writes a gnuplot script and an SVG beside it, and the divider pages show it.

The curve falls from 1 GHz to a narrow dip near twice the self-oscillation frequency, where the divider locks to almost any input, and rises to 250 mV at fmax_in. highest_ghz is fmax_in found by another search path, and the two agree within their steps. Below lowest_ghz the sine moves too slowly through the switching range of the clock pair, and the divider counts extra edges (three rising edges of I every two input periods in cml_div2_4 at 1 GHz, even at 512 mV). A clock below that frequency must therefore have square edges, such as the output of a CML slice, with a slew inside the 2 to 40 ps of the Liberty tables.

### Mismatch

The div_lock row holds cml_div2_4 locked at 58 GHz in each of 30 mismatch samples at tt. signoff runs `benches/div_lock.tcl` once for each sample, with the kit's _mismatch sections of cornerMOSlv, cornerMOShv, cornerRES, cornerCAP and cornerHBT and `.option seed=N` for N = 1 to 30. The bench runs one point of div_sweep's deck at 58 GHz and prints locked (1 or 0) and offset_mv, the mean of I - I_N over the judged window, because signoff judges a sampled row only when a figure beside the count changes between samples.

`benches/div_lock_search.tcl CELL NOMINAL_GHZ REPORT` runs the same samples outside signoff, for the divider pages. It writes each sample's header as signoff does (a test holds it to a header of a signoff sample run, byte for byte) and the netlist that signoff assembles for the bench, and runs the samples three at a time in folders of their own under build/div_lock/CELL. At the nominal fmax_in of the sweep it runs all 30 samples and counts the locked ones. It then bisects five times between nominal - 16 GHz, where every sample must lock, and the nominal, to the highest frequency at which all 30 lock, with a last step of 0.5 GHz. At each frequency below the nominal a sample that does not lock ends the frequency's runs. The bisection takes every sample to lock at every frequency below one at which it locks.

CI does not run the searches. `make lock` runs both and then `benches/keep_lock.tcl`, which copies each report to doc/div_lock/CELL.txt and writes doc/div_lock/inputs.txt, a record of the same form as that of the sensitivity runs: the revision, and the SHA-1 of benches/div_lock_search.tcl, benches/div_lock.tcl, benches/lib/divider.tcl, benches/lib/ngspice.tcl, char/config.tcl (which writes the corner lines of each sample's header) and the extracted netlist of each cell that the searches simulate. The keeper refuses a report that does not read back, that is not of its cell at tt on the cells of its bench, or whose search left a sample folder missing or with a netlist that is not the extracted netlists as they are now. The unit tests (tests/test_kept_lock.tcl) fail when an input has changed since the kept reports, when the record lacks an input or names one that the searches no longer read, and when a kept report is missing or does not read back as its cell's. The page build fails when a kept report's nominal is not the fmax_in of the divider's sweep in the same build. The shared part of both keepers is benches/lib/kept.tcl. In `make lock` at 4ba9172 the searches of cml_div2_2 and cml_div2_4 ran 162 and 210 samples in 1111 s and 1477 s, three samples at a time, their first 20 minutes beside a CI run, and gave the same tallies at every frequency as the reports that the pages read before. The same tests run cml_div2_2 again on the extracted netlists: sample 1 must lock at the kept all_locked_ghz, and at the lowest frequency above it that the report gives short of all run, the samples of its last batch must hold as many unlocked as the report counts.

### Drive 4 projection

`make div_project` (`benches/div_project.tcl`) projects cml_div2_4 from the extracted drive 2 netlists alone, as review E2 asked before any drive 4 layout existed, and runs the div_sweep search on the projection. cml_div2_4 is cml_div2_2 with a second Nx = 1 instance of every npn13G2 and a second instance of every rppd load and degeneration on the same nodes, and every wiring capacitor of the divider times k. cml_ef_4 is cml_ef_2 treated the same way with its wiring as extracted, and cml_bias_2 is as extracted. The deck is that of div_sweep on cml_div2_4 with the slice load, run by the bench script itself in one run folder under build/div_project/ for each corner and k, three at a time. The corner headers take their models, supply and temperature from the corners of `signoff/cml.limits.toml` and have the form that signoff writes. When fmax_in at tt still holds 58 GHz at the last k, three more searches run at tt at k = 2.5, 3.0 and 3.5. The factor at which fmax_in falls to 58 GHz is taken linear in 1/fmax_in between the two factors around it. The script writes doc/div_projection.txt and takes five to seven minutes on three cores, so CI does not run it.

doc/div_projection.txt holds the run at revision bd34e1af1357, which took 6.5 minutes (5.1 minutes and 1.4 minutes for the further searches) on a machine shared with other runs. fmax_in in GHz, with a last search step of 0.5 GHz:

| Corner | k = 0 | k = 1.0 | k = 1.3 | k = 1.6 | k = 2.0 |
|---|---|---|---|---|---|
| tt | 108.5 | 81 | 75 | 70 | 64 |
| slow | stopped | 61 | 57 | 53 | 49 |

![fmax_in of the projected cml_div2_4 against k at tt and slow](div_projection.svg)

The plot is drawn by `benches/plot_projection.tcl` from doc/div_projection.txt (`make` writes it to build/doc, and it is committed from there).

At tt the projection holds 58 GHz at k = 2.5 and gives 53 GHz at k = 3.0 and 48.5 GHz at k = 3.5, so it falls to 58 GHz at k = 2.50. At slow it falls to 58 GHz at k = 1.22. The search at slow with no wiring stopped at 81.5 GHz, where ngspice found its time step too small at 14 ps, the end of the start-up pulse, after its points had passed up to 81 GHz and failed from 82 GHz. `make div_project` ends with an error for as long as that search stops.

The wiring table of cml_div2_4 from that run gives the drive 2 figures of char/wiring.tcl on build/extracted/cml_div2_2.spice, and a limit of 2.50 times them:

| Net of each drive 4 latch | Drive 2 extracted | Drive 4 target | Drive 4 limit |
|---|---|---|---|
| Q, Q_N, I, I_N in all | 18.8 to 21.6 fF | 18.8 to 21.6 fF | 47.1 to 54.1 fF |
| Q, Q_N, I, I_N to the complement | 7.4 to 8.1 fF | 7.4 to 8.1 fF | 18.4 to 20.3 fF |
| tail | 7.0 fF | 7.0 fF | 17.6 fF |
| data, hold and degeneration nodes | 5.2 to 5.7 fF | 5.2 to 5.7 fF | 13.0 to 14.2 fF |

This table replaces the limit of 1.3 times drive 2's wiring from the earlier projection of the shared notes, which doubled the follower and the next-stage bases of the load budget and used the trial's reference, and gave 62 GHz at k = 1.0. In div_sweep the slice load of cml_div2_4 is far lighter than that load. The target stays drive 2's wiring on every net, and the limit is the break-even point, not a margin.

## Toggle rates

Every page gives the maximum toggle rate of its cell at tt and slow, each measured by a command bench of its own on the extracted netlist that `signoff sim` hands it. No spec row judges these figures, so `signoff run` leaves the benches out and `make` runs them with `signoff sim`.

| Cell | Maximum toggle rate |
|---|---|
| cml_ef_2, cml_ef_4 | the highest input frequency at which every output wire still reaches the specification's swing of 0.25 V with its load budget |
| cml_latch_2, cml_latch_4 | the highest clock frequency at which the latch passes data that changes in every clock cycle, with every output wire at 0.25 V of swing or more |
| cml_div2_2, cml_div2_4 | fmax_in_ghz of the divider's sweep ("Divider benches") |

The follower and latch benches are `benches/toggle.tcl` (toggle_ef_2, toggle_ef_4, toggle_latch_2 and toggle_latch_4 in signoff/cml.toml). The follower takes a differential sine of the nominal swing, 0.30 V peak to peak on each wire, centred on vdd - 0.15 V, through the load resistance of its drive (150 ohm at drive 2, 75 ohm at drive 4), and carries the L1 load budget of the swing bench on Y and Y_N ("Port levels"). The latch takes its clock as the divider sweep does, a 250 mV peak-to-peak sine on each wire through 150 ohm into the follower of its own drive, and its data as a sine of the nominal swing at half the clock frequency through the load resistance of its drive. The data sine crosses in the middle of the clock's low half, while the latch holds, so Q takes one new value in every clock period. Q and Q_N carry the L0 load budget of the divider sweep ("Port levels"). A bias slice drives VB in both decks.

The swing of a wire at a point is taken over the 64 judged input periods after 20.5 periods of settling, split into output periods: the least of the per-period highs less the greatest of the per-period lows, so that every bit must reach it. A follower point passes when both wires reach 0.25 V. A latch point passes when Q - Q_N crosses exactly once in every clock period, every crossing stays within 0.15 of a period of its place against the clock (the divider's lock rule), and both wires reach 0.25 V. The search is that of the divider sweep, from 5 GHz in 16 GHz steps to the first failure and then five halvings to a 0.5 GHz step, and a cell that passes at 197 GHz stops the bench with an error. toggle_ghz is the last pass and swing_v its least wire swing, and toggle.csv in the run folder holds every point.

The devices bench (`benches/devices.tcl`, devices in signoff/cml.toml) gives the figures of each corner that set its speed, on the extracted cml_bias_2 and cml_latch_2:

| Figure | What the bench runs |
|---|---|
| tail_vce_v | the VCE of the tail of the extracted cml_latch_2, transparent with D high, from an operating point |
| tail_ma | the collector current of one npn13G2 with its base on VB of the extracted cml_bias_2, its emitter on the latch's own degeneration and its collector held at tail_vce_v |
| degeneration_v | the voltage across that degeneration |
| load_ohm | the latch's own load rppd carrying tail_ma |
| rppd_ohm_square | the sheet resistance of rppd, from the load and a second rppd 8 um longer, so that the heads cancel |
| swing_v | tail_ma times load_ohm |
| ft_ghz | the transit frequency of one npn13G2 at tail_ma and tail_vce_v, |h21| times frequency where |h21| falls at 20 dB per decade (ft_unity_ghz is the unity crossing itself, which lies higher because |h21| levels off near 0.5 above about 300 GHz) |

These are the figures of the toggle and devices benches in the `signoff sim` runs of `make` at 78a4767, on the extracted netlists. The divider rates are fmax_in_ghz of div_sweep_2 and div_sweep (slice load) from the same runs.

| Cell | tt (GHz) | slow (GHz) | slow against tt | Least wire swing at 5 GHz, tt and slow (V) |
|---|---|---|---|---|
| cml_ef_2 | 68 | 52 | 76% | 0.287, 0.285 |
| cml_ef_4 | 92 | 72.5 | 79% | 0.287, 0.285 |
| cml_latch_2 | 48 | 30.5 | 64% | 0.330, 0.291 |
| cml_latch_4 | 56.5 | 36.5 | 65% | 0.334, 0.297 |
| cml_div2_2 | 49 | 37 | 76% | |
| cml_div2_4 | 82 | 62 | 76% | |

| Devices bench | tt | slow | slow against tt |
|---|---|---|---|
| vdd (V) | 3.3 | 3.135 | 95% |
| tail_vce_v (V) | 1.019 | 0.938 | |
| degeneration_v (V) | 0.430 | 0.385 | 90% |
| tail_ma (mA) | 2.146 | 1.753 | 82% |
| load_ohm (ohm) | 151.7 | 165.3 | 109% |
| rppd_ohm_square (ohm) | 259.0 | 288.2 | 111% |
| swing_v (V) | 0.326 | 0.290 | 89% |
| ft_ghz (GHz) | 346 | 253 | 73% |

The bias makes each tail current follow 1/R of rppd, so that the swing across an rppd load would hold, but the degeneration voltage that cml_bias_2 sets falls with the supply and the temperature as well, so the tail current falls by 18% and the swing by 11%. The wiring and device capacitances do not change with the corner, so the RC of a node grows with the load alone, which leaves 92% of the tt speed. The transit frequency of the npn13G2 at the tail current falls to 73%, with the wcs HBT model at 85 C and a smaller current. The followers and the dividers keep 76% to 79% of their tt rate, between the load's 92% and the transit frequency's 73% and near the latter. The latches keep 64% and 65%, below both, because their rate is set by the swing, and at slow their swing starts with 0.29 V against 0.33 V at tt, so less of it can be lost before 0.25 V.

## Characterisation

The Liberty libraries lib/cml_tt_3p30V_25C.lib and lib/cml_slow_3p135V_85C.lib hold every logic cell at the two corners of the specification, with times in ps and capacitances in fF. `make liberty` builds them into build/lib from ngspice runs on the netlists that `signoff extract` writes. Each corner and part of a cell (tables, or setup and hold) is one job with its own run folder under build/char, one ngspice thread and the fixed seed of the corner header, so `make -j` runs them side by side and a rebuild gives the same figures.

### Reading the Liberty

A CML cell is timed on its pairs, not on single wires. Every delay runs from the crossing of the two wires of the input pair to the crossing of the two wires of the output pair, which is where a CML receiver sees the edge. Every slew is taken on the pair's differential, not on one wire. A tool that times one wire alone against a rail fraction finds other slews, up to 43% apart in the arcs check of signoff ("Agreement with signoff").

Every input pair is driven by complementary straight ramps between the levels that signoff/cml.toml gives the pin, and the table's input slew is the 20 to 80% time of the ramp. Each output wire carries the load capacitance of the table to ground. A latch or divider runs with the cml_bias_2 of its fixture on VB, and that bias cell takes its supply from a source of its own, so that power figures belong to the cell alone. An open VB pin is tied to ground through 1 Tohm, because a node that holds only capacitors leaves the operating point singular.

| Figure | Definition |
|---|---|
| delay | from the crossing of the two input wires to the crossing of the two output wires |
| slew | 20 to 80% of the output pair's differential, from its settled start to its settled end |
| capacitance | charge into the wire over an edge, beyond its static current, over the swing; the largest over every table run and state |
| energy | supply energy over the edge and the following 60 ps, beyond the static power before and after it, half on each wire of the output pair |
| leakage | static supply power of each input state; cell_leakage_power is the largest |
| setup | least time from the data crossing to the closing clock crossing at which the latch stores the new data |
| hold | least time from the closing clock crossing to the data crossing at which the old value stays, with the output pair keeping a third of its differential throughout |

The tables span input slews of 2 to 40 ps and loads of 5 to 80 fF. Every single figure that the library quotes from them, on the datasheets and in the specify blocks of verilog/, is taken at 20 ps of input slew and 10 fF of load, and every setup and hold at 20 ps of clock and data slew. The characterisation also simulates the midpoint of every slew interval at 20 fF and of every load interval at 10 ps, and stops when a delay or slew there differs from the tables' interpolation by more than 5% or 0.5 ps. Setup and hold come from one search for each clock slew, data slew and data value: 9 offsets from -20 to 20 ps, then twice 9 offsets inside the bracket, which leaves 0.05 ps. Energy is small and of either sign, because a CML stage draws a constant tail current. The tail current also keeps relaxing for nanoseconds after an edge as the devices heat or cool, so that drift is counted as static power and kept out of the energy. VB carries no capacitance in Liberty, because it is a bias line that no timing arc passes.

The netlist of `signoff extract` holds wiring capacitance and no wire resistance. signoff extracts capacitance only unless a cell asks for "rc", and it gives the wires of an npn13G2 cell no resistance in either case (`signoff help drawn`). The Liberty tables, the datasheets and every bench therefore leave out the resistance of the pair wires, the rails and the VB line. The rail bench adds the rails' resistance itself ("Supply rails").

cml_div2_2 has no reset, so every transient starts from the nets that signoff/cml.toml gives as `start` (I low, Q high), held by .ic through the operating point, with CLK low. The clock then rises, falls, rises and falls, 150 ps after each ramp, and each edge must move the pair that it names while the other pair keeps a third of its differential: a rising clock moves I, which takes the value of Q, and a falling clock moves Q, which takes the complement of I. One run at each table point therefore gives I rising and falling on the rising clock (timing_type rising_edge) and Q falling and rising on the falling clock (falling_edge). The other output pair carries the same load during the run. Leakage is given for CLK high and CLK low, each the largest static power seen in that clock state. cml_div2_4 is characterised in the same way.

char/verilog.tcl writes the Verilog model of each characterised cell, with the specify block taken from the typical library. The rebuilt check of `signoff run signoff/cml.toml` at 56226bb finds lib/*.lib, last written by `make liberty` at 298f1a4, and verilog/*.v equal to the files that the build writes again.

### Input pairs

Both pins of every input pair are drawn to carry the same capacitance, and each datasheet gives the Liberty capacitance of both pins at tt and slow with their difference. The difference may not exceed 1.92 fF at either corner. A wire that carries a capacitance C more than its complement and is driven through a resistance R reaches the pair's crossing later by about ln 2 R C / 2. A CML output charges its rising wire through its load resistor and discharges its falling wire with the tail current, so the two edges of a pair need not move alike, and the difference becomes a duty-cycle error. On the clock pair of a divider that error is a phase error of Q against I, because I toggles on the rising and Q on the falling clock. The limit holds the shift to 0.1 ps behind the drive 2 load of 150 ohm (the template's 0.30 V swing over its 2 mA tail), the largest source resistance that drives an input of the library, which is 0.6% of the 58 GHz period. An ngspice run of an RC pair behind 150 ohm with 1.92 fF more on one wire crosses 0.094 ps late (tests/test_datasheet.tcl). The page build (char/datasheet.tcl, in `make datasheets` and `make test`) fails on a pair over the limit unless signoff/pending lists it as library:balance:CELL:PIN, and on a listed pair within the limit.

The committed Liberty in lib/, which the rebuilt check holds to what `make liberty` writes, gives:

| Cell | Pair | tt (fF) | slow (fF) | Difference tt, slow (fF) |
|---|---|---|---|---|
| cml_ef_2 | A, A_N | 5.54, 5.60 | 6.22, 6.28 | 0.06, 0.06 |
| cml_ef_4 | A, A_N | 10.39, 10.18 | 11.35, 11.13 | 0.21, 0.21 |
| cml_latch_2 | D, D_N | 14.33, 15.13 | 15.03, 15.87 | 0.80, 0.84 |
| cml_latch_2 | CLK, CLK_N | 25.12, 26.58 | 25.93, 27.40 | 1.45, 1.47 |
| cml_div2_2 | CLK, CLK_N | 43.67, 42.48 | 45.48, 44.34 | 1.19, 1.14 |
| cml_latch_4 | D, D_N | 23.65, 24.25 | 25.04, 25.77 | 0.60, 0.73 |
| cml_latch_4 | CLK, CLK_N | 30.74, 31.03 | 32.48, 32.67 | 0.29, 0.19 |
| cml_div2_4 | CLK, CLK_N | 49.02, 46.87 | 52.69, 50.57 | 2.15, 2.13 |

cml_ef_2 takes the base of Q1 out on its right and that of Q2 on its left, and A and A_N drop between the two followers, where their runs to the bases are equally long. Inside the side keep-out A steps down by 1.6 um, so the pair runs 2.4 um apart in the cell. Before this drawing the Metal2 of A_N ran from the left edge to 11.6 um and that of A only to 2.0 um, and the pins differed by 1.94 fF at tt. In cml_latch_2 the Metal2 of CLK_N runs 17.8 um under the lower row to Q6 against 2.6 um for CLK to Q5, all of it under the VEE rail, which gives CLK_N 1.45 fF more, within the limit. The drive 4 clock wires carry the same wiring since CLK moved up to 2.6 um (see "Drive 4"). The 2.15 fF that remains between the clock pins of cml_div2_4 is not wiring. The Liberty takes each pin's capacitance as the largest charge over swing of every table run, and at drive 2 the divider's clock pins differ by 1.19 fF with wiring that differs by 0.13 fF, so most of the difference comes from the divider's switching and not from its wiring. The pair stands in signoff/pending.

### Agreement with signoff

In `signoff run signoff/cml.toml` at 56226bb the liberty, logic and rebuilt checks pass. The arcs check passes every delay, setup and hold that it simulates, and every capacitance but three items of the drive 4 cells at slow. The same run on the commit that moved the drive 4 clock wire passes the clock of cml_div2_4 too, and leaves two items of cml_latch_4 at slow. It fails on four kinds of item:

- Energy: the figure that signoff prints lies 108.9 fJ below the supply energy, which is the C times vdd squared of two 5 fF loads at 3.3 V, although the outputs swing by 0.3 V and the supply current of a CML stage is constant. What is left at tt is 0.3 fJ for a rise and a fall of cml_ef_2, -12.8 fJ for cml_latch_2 with its bias cell, and -4.7 fJ (I) and 2.8 fJ (Q) for cml_div2_2 with its bias cell. The tables give 0.13 fJ (0.062 fJ since cml_ef_2 was drawn with balanced inputs) and -15.9 fJ for both output wires of the follower and the latch, and -5.3 fJ (I) and -1.4 fJ (Q) on each output wire of the divider, -10.7 fJ and -2.8 fJ for both.
- Leakage of cml_latch_2, cml_div2_2 and cml_latch_4: signoff counts the supply current of the cml_bias_2 fixture as the cell's own (16.8 mW against 7.05 mW for cml_latch_2 and 23.9 mW against 14.1 mW for cml_div2_2 at tt).
- Slew: signoff takes 20 to 80% of one output wire alone, where the library takes the pair's differential. The two differ most where a collector rises through its load resistor while the other wire falls fast, which exceeds the 2 ps allowance for CLK to Q of cml_latch_2 at 5 fF at slow (7.79 ps in Liberty, 11.35 ps for Q alone). The drive 2 divider exceeds it at four slow points and the drive 4 latch and divider at twelve points, where the wire alone differs from the pair by 15% to 43%.
- Capacitance of the drive 4 cells at slow: signoff moves the data pair of cml_latch_4 only while the latch holds, and finds 16.06 to 18 fF for D where the Liberty gives 25.04 fF, the charge of the transparent latch. The clock of cml_div2_4 gave 54.7 fF in the Liberty against 35.1 to 39.58 fF in signoff's runs while CLK ran at 2.0 um, and passes at 52.69 fF since it runs at 2.6 um.

Each item stands in signoff/pending, as a 'tool:' row with the project's own check that takes its place, or as a miss.

### Datasheets

doc/datasheets/ holds one page for each characterised cell, written by `make datasheets` (char/datasheet.tcl) from the Liberty tables, the LEF, the [[cell]] tables of signoff/cml.toml, `signoff sim` runs of the swing, toggle, devices and divider benches, the sensitivity runs kept in doc/sensitivity, the mismatch reports of div_lock_search kept in doc/div_lock, and the kit's own Liberty of the nearest standard cell. `make` rebuilds the pages and the sensitivity plots into build/doc, and they are committed from there. CI rebuilds them but does not compare them with the committed pages.

A page opens with its port table (pin, direction, level and capacitance at tt and slow, beside the kit cell's pin), then the measured table at tt and slow beside the kit cell, then any plot, and ends with the sources of every figure. The measured table holds the swing, supply current, delays and slews, the imbalance of each input pair, the wiring of the outputs, and the maximum toggle rate ("Toggle rates"). Each page explains the ratio of its toggle rate at slow to tt from the devices bench, and says whether it lies between the ratios that the load and the transit frequency give or outside them. The page of cml_div2_2 takes its input frequency from div_sweep_2, and that of cml_div2_4 from div_sweep (slice load) and div_sweep_4_budget (load budget). The follower, latch and divider pages define the load budget that their toggle rate holds for, the follower pages name the clock pins of the divider of their drive as a heavier load, and the divider pages name the load of their lock figures. The divider pages add the highest frequency at which all 30 mismatch samples stay locked and the count locked at the nominal rate, the lowest frequency that divides a 250 mV sine, and the sensitivity curve as a table and a plot. The pages of cml_latch_4 and cml_div2_4 hold the wiring of every net of each latch against its class in the drive 4 wiring table of doc/div_projection.txt, and name each net within the target, within the limit or over the limit.

## Planned cells

cml_quad_2 makes four 25% phases from the divider's I and Q. Its bench must do more than sample each quarter period at its middle, because a skew of 2 ps between I and Q at 29 GHz gives phases of 31% and 19% that still pass one sample per quarter. The quad bench therefore also measures the width of every phase at differential zero, which must be 25% of the period within 1 ps at 29 GHz, and the overlap of neighbouring phases above zero, which must stay under 1 ps. I and Q reach the AND stages through equal paths, and the buffers on I and Q carry equal loads.
