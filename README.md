# CML cell library on the npn13G2 of IHP SG13G2

Current-mode logic slices for the clock path of an optical-link receiver: a 58 GHz sine is divided into quadrature 29 GHz signals, shaped into four 25% phases, and divided on to 1.8125 GHz. Every slice is a full-custom block of one height, drawn by a Magic Tcl generator on the kit's own npn13G2 layout and rppd resistors, with rails on the top metals so that slices abut into a chain.

The cells drawn so far are cml_bias_2 (tail-bias line VB), cml_ef_2 and cml_ef_4 (emitter-follower buffers), cml_latch_2 and cml_latch_4 (D-latches) and cml_div2_2 and cml_div2_4 (static divide-by-2), with central_chain, the abutted row of the central cells that divides by four, front58, the 58 GHz front in which cml_div2_4 takes the 58 GHz clock, and abutment_array, in which the slices meet each other on both sides. The drive 4 cells draw every device as two kit npn13G2 in parallel, from the same generators as drive 2. doc/library.md is the reference manual. It describes the cells and their ports, how slices abut into a row, the slice template and the benches, and names the run behind each figure. doc/datasheets/ holds a measured page for each logic cell, with its ports, its figures at tt and slow beside the kit's nearest standard cell, its maximum toggle rate and, for the dividers, the input sensitivity curve and the highest frequency locked over mismatch. doc/design_review.rst holds the review table of the plan, and signoff/pending lists everything that is still open.

## Building and testing

On a fresh machine with the tools below:

    make          # every schematic netlist, layout, LEF, Liberty and Verilog view into build/
    make liberty  # only the characterisation, build/lib/cml_tt_3p30V_25C.lib and cml_slow_3p135V_85C.lib
    make route_pins  # each LEF as a macro in OpenROAD, its signal pins routed to die pins
    make kit_psd  # the pSD that each layout adds inside an npn13G2 against the kit cell's own
    make test     # the ring tie, route and pSD checks, the unit tests (tclsh tests/run.tcl), then signoff run signoff/cml.toml
    make sensitivity  # the dividers' input sensitivity runs, kept in doc/sensitivity for their pages; CI leaves them out
    make lock     # the dividers' mismatch searches, kept in doc/div_lock for their pages; CI leaves them out

CI runs `.ci/run`, which installs what is missing, runs `make -j$(nproc) test` and prints signoff/pending.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, logic, the spec rows on the benches) |
| Magic | layout generators and LEF |
| OpenROAD | the route check of every LEF (`checks/route_pins.tcl`), with the ihp-sg13g2 platform files under `$FLOW_HOME` |
| xschem | schematics and their netlists |
| ngspice | benches and characterisation (char/) |
| KLayout (Python module) | EXTBlock over rppd in the GDS, rppd end counts for the em bench, substrate contact counts for the ring tie check, the pSD check against the kit's npn13G2 |
| tclsh with tcllib | generators' helpers, bench runners and tests |
| gnuplot | the sensitivity plots of the divider pages (SVG) |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`. Every package that the requirements name is served on the CI machine, so none is replaced.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/cml.toml` is signed off. `SIGNOFF OPEN` means that every failure stands in signoff/pending, and no release is made while that list holds a row.
