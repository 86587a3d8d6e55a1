# CML library reference

## Slice template

Every cell is a block of one height, drawn on the numbers of `template/slice.tcl`. Generators, benches and the macro assembler read that file, and no number below is repeated in their code.

| Item | Value |
|---|---|
| slice height | 48.0 um |
| width grid | 2.4 um |
| side keep-out | 1.2 um on each side, no drawn shape but the rails, the VB line and the through tracks |
| VCC rail | TopMetal2, y 36.0 to 48.0 um, full width |
| VEE rail | TopMetal1, y 0.0 to 12.0 um, full width |
| tail-bias line VB | Metal4, centred at y 14.0 um, 1.0 um wide, full width |
| pair wires | 0.3 um wide at 0.8 um pitch, horizontal on Metal2, vertical on Metal3, 2.4 um between pairs |
| through tracks | four pairs on Metal2, lower wires at y 26.0, 28.4, 30.8 and 33.2 um, upper wires 0.8 um above |
| ptap strip | pSD diffusion from y 0.2 to 1.0 um, Metal1 to 1.6 um, stacked to TopMetal1 every 4.8 um |
| load budget per L0 output | 2 bases and 40 um of pair wire (3.0 fF to substrate and 3.5 fF between the wires) |

Rails, the VB line and any through track that a cell leaves whole run edge to edge, so slices join by abutment. A cell cuts a through track only where it takes a pair in or out, and then labels both pieces. Every npn13G2 is the kit's own layout from sg13g2_pr, placed unchanged with its substrate ring tied to the ptap strip. Resistors are rppd from Magic's generator with `bar 0`, and the GDS writer adds EXTBlock over each rppd body.

The pair wire capacitances come from the kit's Magic extraction rules for a 0.3 um Metal2 wire (area and fringe to substrate, sidewall to the other wire of the pair at 0.5 um).

## Supply

| Item | Value |
|---|---|
| VCC | 3.3 V nominal, 3.135 V to 3.465 V |
| VEE | 0 V, the substrate |
| tail current | 2 mA nominal for the _2 drive |
| tail degeneration | 0.4 V across rppd |

A tail follows its local VEE at about 5 uA per mV with this degeneration. One cml_bias therefore serves at most four neighbouring logic slices, and rows are fed at both ends.

## Levels

Logic is differential, one pair per signal (A and A_N). Two levels are used.

| Level | High | Low | Used for |
|---|---|---|---|
| L0 | VCC | VCC - swing | collector outputs, upper pairs |
| L1 | about VCC - 0.93 V | about VCC - 1.23 V | emitter-follower outputs, lower pairs and every pair over a tail |

The single-ended swing is 0.30 V nominal and must lie between 0.25 V and 0.35 V at every output, with its load budget on it, at both corners and over the VCC range. The signoff logic check holds cml_ef_2's outputs to a highest low level of VCC - 1.1 V and a lowest high level of VCC - 1.0 V.

Swing, not tail current, is held constant. cml_bias_2 sets its reference current from a VBE multiplier across rppd, so the current scales with 1/R of rppd and the swing across an rppd load does not. A resistor chain from VCC into the multiplier takes out most of the VCC dependence.

| Figure | tt 3.135 V | tt 3.3 V | tt 3.465 V | slow 3.135 V | slow 3.3 V | slow 3.465 V |
|---|---|---|---|---|---|---|
| cml_ef_2 output swing (V) | 0.294 | 0.299 | 0.303 | 0.258 | 0.263 | 0.268 |

These are the swing bench's values (`benches/swing.sp`, extracted netlists) from `signoff sim signoff/cml.toml swing` at this revision, with cml_ef_2 driven by a slice pair with 2 mA rppd loads and carrying the load budget.

## Headroom

The model limits of the npn13G2 are 1.6 V collector-emitter, 1.6 V base-emitter and 5.1 V reverse base-collector, with at most 3 mA of collector current for one emitter. Every stage is arranged so that no device passes 1.6 V of VCE at 3.465 V. Pairs over a tail take L1 inputs, so the tail sits at about VCC - 1.9 V. The beta helper of cml_bias_2 drops its excess voltage across an rppd collector resistor, and the emitter-follower sinks are rppd.

The headroom bench (`benches/headroom.tcl`) solves the operating point of every npn13G2 of every cell in each input state at 3.465 V. In `signoff run signoff/cml.toml` at this revision the largest VCE was 1.42 V (tt) and the largest reverse base-collector voltage 0.57 V (tt), against 1.6 V and 5.1 V.

## Cells

| Cell | Function | Ports | Width |
|---|---|---|---|
| cml_bias_2 | tail-bias line for up to four neighbouring slices | VB VCC VEE | 40.8 um |
| cml_ef_2 | emitter-follower buffer, L0 in, L1 out, rppd sinks | A A_N Y Y_N VB VCC VEE | 21.6 um |

| abutment_array | test structure: cml_bias_2, cml_bias_2, cml_ef_2, cml_ef_2, cml_bias_2 abutted, so every slice meets every slice on both sides | A A_N Y Y_N VB VCC VEE | 165.6 um |

cml_ef_2 takes A and A_N on the left pieces of through track 1 and gives Y and Y_N on the right pieces. VB passes through it untouched. In abutment_array the two emitter followers are in series, so its outputs lie two VBE under VCC, and the signoff logic check holds them to a highest low level of VCC - 1.95 V and a lowest high level of VCC - 1.9 V. Every new slice is added to the array so that the DRC of the array covers each junction.

Tail currents on one cml_bias_2 stay within 0.3% of its reference current in the tail bench (four tails, collectors at VCC - 1.85 V and VCC - 1.95 V), against the 5% that the specification allows. The port IREF for an external reference is not drawn yet.

## Characterisation

The Liberty libraries lib/cml_tt_3p30V_25C.lib and lib/cml_slow_3p135V_85C.lib hold every logic cell at the two corners of the specification. `make liberty` builds them into build/lib from ngspice runs on the netlists that `signoff extract` writes. Each corner and part of a cell (tables, or setup and hold) is one job with its own run folder under build/char, one ngspice thread and the fixed seed of the corner header, so `make -j` runs them side by side and a rebuild gives the same figures. A full characterisation of cml_ef_2 and cml_latch_2 takes about 3.5 minutes of processor time, 1.7 minutes with `make -j3`.

Every input pair is driven by complementary straight ramps between the levels that signoff/cml.toml gives the pin, and the table's input slew is the 20 to 80% time of the ramp. Each output wire carries the load capacitance of the table to ground. A latch runs with the cml_bias_2 of its fixture on VB, and that bias cell takes its supply from a source of its own, so that power figures belong to the latch alone. An open VB pin is tied to ground through 1 Tohm, because a node that holds only capacitors leaves the operating point singular.

| Figure | Definition |
|---|---|
| delay | from the crossing of the two input wires to the crossing of the two output wires |
| slew | 20 to 80% of the output pair's differential, from its settled start to its settled end |
| capacitance | charge into the wire over an edge, beyond its static current, over the swing; the largest over every table run and state |
| energy | supply energy over the edge and the following 60 ps, beyond the static power before and after it, half on each wire of the output pair |
| leakage | static supply power of each input state; cell_leakage_power is the largest |
| setup | least time from the data crossing to the closing clock crossing at which the latch stores the new data |
| hold | least time from the closing clock crossing to the data crossing at which the old value stays, with the output pair keeping a third of its differential throughout |

The tables span input slews of 2 to 40 ps and loads of 5 to 80 fF. The characterisation also simulates the midpoint of every slew interval at 20 fF and of every load interval at 10 ps, and stops when a delay or slew there differs from the tables' interpolation by more than 5% or 0.5 ps. Setup and hold come from one search for each clock slew, data slew and data value: 9 offsets from -20 to 20 ps, then twice 9 offsets inside the bracket, which leaves 0.05 ps. Energy is small and of either sign, because a CML stage draws a constant tail current. The tail current also keeps relaxing for nanoseconds after an edge as the devices heat or cool, so that drift is counted as static power and kept out of the energy. VB carries no capacitance in Liberty, because it is a bias line that no timing arc passes.

char/verilog.tcl takes the specify block of each characterised cell from the typical library: path delays at 10 ps input slew and 10 fF load, and $setuphold at 20 ps clock and data slew.

| Figure (slew 10 ps, load 10 fF; constraints at 20 ps) | cml_ef_2 tt | cml_ef_2 slow | cml_latch_2 tt | cml_latch_2 slow |
|---|---|---|---|---|
| delay A to Y, rise and fall (ps) | 0.76, 0.76 | 1.00, 1.00 | | |
| delay D to Q, rise and fall (ps) | | | 5.50, 5.50 | 6.25, 6.26 |
| delay CLK to Q, rise and fall (ps) | | | 5.84, 5.94 | 7.33, 7.46 |
| output slew (ps) | 9.99 | 9.96 | 8.47 (D), 7.51 to 7.59 (CLK) | 9.55 (D), 8.55 to 8.61 (CLK) |
| input capacitance (fF) | A 4.37, A_N 6.29 | A 5.06, A_N 6.96 | D 14.1, D_N 15.8, CLK 25.7, CLK_N 26.6 | D 14.8, D_N 16.5, CLK 26.6, CLK_N 27.4 |
| setup, D rise and fall (ps) | | | 2.15, 2.05 | 1.60, 1.45 |
| hold, D rise and fall (ps) | | | -0.30, -0.25 | 0.45, 0.55 |
| leakage (uW) | 13353 | 10736 | 7054 to 7090 | 5442 to 5495 |

These are the figures of lib/cml_*.lib as `make liberty` wrote them at this revision.

### Agreement with signoff

`signoff run signoff/cml.toml --only liberty,arcs,logic,rebuilt` passes liberty, logic and rebuilt at this revision. The arcs check passes every delay, capacitance, setup and hold it simulates, and fails on three kinds of item where its measurement does not fit a CML cell:

- Energy: signoff subtracts the load's C times vdd squared for each output (108.9 fJ for two 5 fF loads at 3.3 V), although the outputs swing by 0.3 V and the supply current of a CML stage is constant. What is left, 0.3 fJ for a rise and a fall of cml_ef_2 at tt and -13.4 fJ for cml_latch_2 with its bias cell, lies near the tables' 0.12 fJ and -15.9 fJ for both wires.
- Leakage of cml_latch_2: signoff counts the supply current of the cml_bias_2 fixture as the latch's own (16.8 mW against 7.05 mW at tt).
- Slew: signoff takes 20 to 80% of one output wire alone, where the library takes the pair's differential. The two differ most where a collector rises through its load resistor while the other wire falls fast, which exceeds the 2 ps allowance for CLK to Q at 5 fF at the slow corner (7.58 ps in Liberty, 11.11 ps for Q alone).

## Planned cells

cml_quad_2 makes four 25% phases from the divider's I and Q. Its bench must do more than sample each quarter period at its middle, because a skew of 2 ps between I and Q at 29 GHz gives phases of 31% and 19% that still pass one sample per quarter. The quad bench therefore also measures the width of every phase at differential zero, which must be 25% of the period within 1 ps at 29 GHz, and the overlap of neighbouring phases above zero, which must stay under 1 ps. I and Q reach the AND stages through equal paths, and the buffers on I and Q carry equal loads.
