Design review
=============

The plan was reviewed before design work by reading it against the requirements and working failing cases through hand calculation and short schematic-level ngspice decks on the kit's models. Every finding of that first review changed the plan. The table keeps each failing case, its severity, the change, and the test or run that covers it. A row whose test comes with a later cell names that cell.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 0.15 V of tail degeneration and one VB line per 16-slice row, a 48 mV rise of VEE along the row cut a far tail from 2.00 to 1.57 mA and its swing to 0.24 V. The extraction has no wire resistance, so no bench would see it.
     - high
     - 0.4 V of degeneration (template), rows fed at both ends, one cml_bias per four logic slices at most, at most 10 mV of VEE offset between a bias slice and its tails.
     - rail row on the central chain with lumped rail resistors, its tail offsets checked against a hand superposition of the simulated slice currents (rail_chain_against_hand in tests/test_rail.tcl). The run on the demonstrator comes with the macro (pending).
   * - R2
     - A tail judged against a fixed 2 mA fails at slow (1.68 to 1.79 mA), and at 3.465 V and 85 C the swing reached 0.354 to 0.370 V, above its ceiling, at a point that no bench visited.
     - high
     - cml_bias_2 sets its reference from a VBE multiplier across rppd and a VCC-compensating chain, so swing rather than current is held. Each tail is judged against its own reference current.
     - tail row (four tails on cml_bias_2) and swing row at 3.135, 3.3 and 3.465 V at both corners, in signoff run.
   * - R3
     - A beta helper with its collector on VCC saw 2.23 V of VCE at 3.3 V. One-level stages fed from VCC reach about 2.4 V, above the 1.6 V limit.
     - high
     - The beta helper of cml_bias_2 has an rppd collector resistor, the emitter-follower sinks are rppd, pairs over a tail take L1 inputs.
     - headroom rows on every npn13G2 of every cell at 3.465 V, in signoff run. cml_clkin_2 joins when drawn.
   * - R4
     - The first divider's I output, driving four AND pairs and the next divider with 10 fF of wire, fell to 162 mV of swing and gave phases of 6.0 and 10.6 ps instead of 8.6 ps.
     - high
     - cml_buf on I and Q with equal loads, a load budget per output in the template (2 bases, 40 um of pair wire), benches run with those loads.
     - swing row with the load budget on cml_ef_2 now; quad row on the demonstrator with cml_quad_2 and cml_buf_2 (pending).
   * - R5
     - Counting 16 output edges in 32 input periods passes a free-running divider between about 27.2 and 30.8 GHz.
     - medium
     - A point also requires lock: each output crossing stays within 0.15 of an input period of the input crossing before it, over 64 input periods.
     - div_sweep on cml_div2_2, whose lock rule has the free-running case divider_free_running_fails and the cases just past 0.15 of a period (divider_lock_just_past_limit) in tests/test_divider.tcl. chain58 comes with the demonstrator (pending).
   * - R6
     - Abutment was checked only in the chain and the demonstrator, so several slices and every slice beside a copy of itself never met a neighbour in DRC.
     - medium
     - An abutment array in which every slice meets every slice on both sides, listed as a cell, and a 1.2 um side keep-out in the template.
     - drc and lvs on abutment_array (38 slices, in which 33 of the 49 ordered pairs of the seven slices meet; the other 16 stand in signoff/pending with their reasons), in signoff run. A divider left of a latch or divider clocks an L1 pair from its L0 output, and a follower right of a follower or latch takes an L1 base, so no logic-checked array holds them. Each new slice joins the array.
   * - R7
     - A sweep source of 300 mV amplitude from 0 ohm drove the divider about 2.4 times harder than the chain does.
     - medium
     - The sweep drives the divider through cml_ef from 250 mV peak to peak per wire through 150 ohm.
     - div_sweep on cml_div2_4 and div_sweep_2 on cml_div2_2 at both corners, in signoff run.
   * - R8
     - A 1.7 um rppd load with 5 contacts per end carries 1.5 mA against 2.7 mA at 3.465 V, and a 0.3 um pair wire carrying load current allows 0.6 mA.
     - medium
     - Every resistor and DC wire sized for its largest current at 3.465 V and 85 C, DC paths at least 1.5 um wide off the pair tracks.
     - em row on every rppd of every cell (body, end contacts and Via1) at 3.465 V at both corners, in signoff run, with tests/test_em.tcl. DC wires are drawn to the limits but not checked (pending).
   * - R9
     - A tail-cut fault left to div_sweep has no figure when the first point fails, and rows bound at slow would fail on a clean copy if tt only just reaches 58 GHz.
     - medium
     - divider_tail_cut is caught by lvs, div_sweep prints 0 when no point passes, chain58, quad and div_sweep bind at tt and are stretch rows at slow.
     - divider_tail_cut, caught by lvs in the faults check; div_sweep prints 0 when 5 GHz fails (divider_search_first_point_fails in tests/test_divider.tcl); div_fmax binds at tt and div_fmax_slow is a stretch row.
   * - R10
     - A headroom row on vds_max_v has no figure while no cell holds a MOS device, so the row would fail.
     - medium
     - vds_max_v is left out until the first cell with a MOS device.
     - headroom rows (vce_max_v and vbc_max_v only), in signoff run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The quad bench samples each phase once per quarter period. Q leads I by a quarter period and Q_N lags it by the same, so the phases follow as I AND Q, I AND Q_N, I_N AND Q_N and I_N AND Q, each 8.6 ps at 29 GHz. With Q 2 ps late, its lead falls to 6.6 ps. I AND Q and I_N AND Q_N are then high for 10.6 ps (31%) and run 2 ps into the quarter of the phase after them, and I AND Q_N and I_N AND Q are high for 6.6 ps (19%). Yet each sample lies at least 3.3 ps from an edge, so one_high and order still read 1 and overlap is never seen.
     - high
     - The quad bench also measures each phase's width at differential zero (25% within 1 ps at 29 GHz) and the overlap of neighbouring phases (under 1 ps), in the loaded macro. I and Q paths and buffer loads are matched. The rule stands in the cml_quad_2 description of doc/library.md.
     - quad bench on the demonstrator, with cml_quad_2 (pending as library:case:quad_phase_width). Not simulated yet, because no part of the quad path is drawn.

Drives and the wiring budget
----------------------------

The plan's design review records a later round on the section that adds a drive 4 first divider on the same VB line, held by reading and one ngspice deck at tt, and a change of the plan for each finding. Its rows are kept here with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A tail judged against its bias slice's reference current within 0.95 to 1.05 fails by design at drive 4 (4.03 mA over 1.99 mA, ratio 2.03).
     - medium
     - A tail is judged against its own emitter count times the reference current.
     - tail row on cml_latch_4 and both tails of cml_div2_4, each the sum of its two degeneration voltages over twice the reference's (1.0031 to 1.0032 at tt, 1.0014 to 1.0015 at slow, with 4.294 mA in each drive 4 tail at tt), in signoff run.
   * - D2
     - Magic's rppd generator draws one row of end contacts and of Via1, so a 2.3 um drive 2 load has 6 contacts (1.8 mA) and 5 Via1 (2.0 mA) against 2.7 mA, and the em bench would read 1.35 to 1.5.
     - high
     - Loads and degeneration sized by their end contacts and Via1, about 3.4 um at drive 2 and 6.5 um at drive 4, their capacitance counted in the wiring budget.
     - em row on cml_latch_2, whose 3.4 um loads have 10 contacts and 8 Via1 at each end (em_ratio 0.72 at tt, 3.465 V), in signoff run. The loads' capacitance is part of the latch wiring in doc/library.md.
   * - D3
     - The kit's primitive library holds npn13G2 only at Nx = 1, and Nx = 2 from a KLayout PCell was never tried through signoff here.
     - medium
     - Every drive 4 device is two Nx = 1 instances in parallel, and each drive 4 tail is two drive 2 tails with their own degeneration.
     - drc and lvs on cml_ef_4, cml_latch_4, cml_div2_4 and front58, and div_sweep on cml_div2_4 (82 GHz at tt, 62 GHz at slow), in signoff run.
   * - D4
     - A one-stage cml_clkin steers 0.79 of its tail at tt and 0.68 at slow from 200 mV peak to peak differential, so it cannot reach 0.25 V of swing.
     - medium
     - cml_clkin has two gain stages.
     - clkin row, with cml_clkin_2 (not drawn yet).

Later review: the drive 4 floorplan, the load on the 58 GHz divider and the rows that judge each divider
---------------------------------------------------------------------------------------------------------

The extracted cml_div2_2 reached 49 GHz at tt, and the plan gained a floorplan rule and a wiring table for drive 4, made cml_div2_4 drive only the follower at its right, and moved the 58 GHz rows onto the divider that takes the 58 GHz clock. The change was read against the requirements, the plan and the measurements of the extracted divider.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The drive 4 bound of 1.3 times drive 2's wiring gave exactly 58.0 GHz and bounded only the latch outputs, while the projection had scaled the tail, data, hold and degeneration nodes too.
     - high
     - Drive 4 is drawn to drive 2's present wiring on every net, and a table bounds every net.
     - the wiring of every net of cml_div2_4 in doc/library.md (outputs 22.2 to 24.0 fF, tails 16.0 and 16.6 fF, data nodes 16.6 and 17.3 fF, above the target and on the data nodes above the limit, in the pending row library:wiring:cml_div2_4), and div_sweep on cml_div2_4, 82 GHz at tt.
   * - E2
     - The projection doubled the follower and the next-stage bases and used the trial's reference, so the gate and the budget disagreed by up to 6.5 GHz.
     - high
     - The projection is repeated in div_sweep itself, with cml_bias_2, the bench load and a drive 4 follower, before cml_div2_4 is drawn.
     - `make div_project`, doc/div_projection.txt: 81 GHz at tt and 61 GHz at slow with drive 2's wiring, 58 GHz at tt at 2.50 times it, which sets the limit column of the wiring table.
   * - E3
     - A drive 4 load carries 5.4 mA at 3.465 V and 85 C, and the 1.5 um bus and risers of the drive 2 body carry 3 mA.
     - high
     - A drive 4 path is at least 2.9 um wide or two drive 2 paths from loads of their own.
     - each drive 4 output has two drive 2 loads, each on a 1.5 um Metal3 riser of its own, and the em row on their rppd ends. DC wires are not judged yet (library:bench:em_dc_wires).
   * - E4
     - div_selfosc shares its deck with div_sweep and reads one divider, so one divider would lose its self-oscillation figure.
     - high
     - div_selfosc runs every divider with a follower of its own drive, and its row judges all of them at both corners.
     - div_selfosc row on cml_div2_2 (13.5 and 11.45 GHz) and cml_div2_4 (27.41 and 21.33 GHz), in signoff run.
   * - E5
     - With the 58 GHz rows on cml_div2_4, the measured 49 GHz miss of cml_div2_2 would leave the record.
     - high
     - cml_div2_2 keeps its 58 GHz figures as stretch rows in every run and on its datasheet, and a 29 GHz row gates it.
     - rows div_fmax_2 (met, 49 and 37 GHz), div_fmax_2_58 and div_fmax_2_58_slow (stretch, missed), in signoff run.
   * - E6
     - The 58 GHz group at a fed end of the row sees up to 10 mV of VEE offset about 110 um from a bias slice.
     - medium
     - The rail bench runs on the 58 GHz front with its divider next to its bias slice.
     - rail row on front58.
   * - E7
     - The slow column of the trial table does not hold in div_sweep.
     - medium
     - The slow rows stand as stretch rows with their figures.
     - div_fmax_slow (stretch, met at 62 GHz) and chain58_slow (with the demonstrator).
   * - E8
     - A Q pair that crosses a separate cml_buf(I) slice carries about 40 um more pair wire than I.
     - medium
     - One slice buffers I and Q with input runs of equal length.
     - quad phase-width case, with cml_buf and cml_quad (not drawn yet).
   * - E9
     - Taking a latch output's wires apart inside the cell left the 0.8 um pair pitch as the only rule, and a shield would turn pair capacitance into ground capacitance.
     - medium
     - The template states the clear space inside a cell and the length allowed at the pair pitch where a pair joins its track.
     - pair apart (1.6 um) and join (4.0 um) in template/slice.tcl, drawn in cml_latch_4 and cml_div2_4, whose output pairs carry 2.6 to 3.0 fF between their wires.
   * - F1
     - The front could not hold the divider next to its bias slice and next to its follower at once.
     - high
     - The front is cml_bias_2, cml_ef_4, cml_div2_4, cml_ef_2, cml_div2_2 with nothing between the divider and its follower.
     - front58 through drc, lvs and pex, and the rail row on it.
   * - F2
     - A drive 2 cml_buf gives the quad and the next stage a 150 ohm output, and a pair that crosses the quad is delayed against the other.
     - high
     - cml_buf is drive 4 and feeds the quad and the next divider from separate output pairs of equal load and wire.
     - a 29 GHz case on cml_buf (not drawn yet).
   * - F3
     - A split tail with the hold pair on 85% keeps 0.837 of the swing in hold.
     - high
     - The split tail is not used.
     - none needed while every latch holds with its full tail.
   * - F4
     - The study's rows named loads that it had not run, and an abutted stub has no length while the next slice's own input runs are 14.1 um and 24.5 um.
     - medium
     - The divider's bench load is the extracted input of the slice at its right, the heavier of cml_ef_2 and cml_buf, with its input runs and emitter load.
     - the slice load of div_sweep and div_selfosc on cml_div2_4, an extracted cml_ef_2 on each of I and Q. div_lock comes with its own issue.
   * - F5
     - A split tail would fail the tail and em rows.
     - medium
     - Moot with F3.
     - none
   * - F6
     - The benches' budget pairs have their collectors on VCC, unstated in any document, and real upper pairs or clock pins load an output more.
     - medium
     - The manual states both budgets and each page its load.
     - doc/library.md and the pages.
