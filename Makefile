CELLS := cml_bias_2 cml_ef_2 cml_latch_2 cml_div2_2 cml_ef_4 cml_latch_4 cml_div2_4 \
	abutment_array central_chain front58
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

SCHEMATICS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SLICE := template/slice.tcl magic/lib/slice.tcl

# characterisation: one job for each corner and part, each in its own run folder
CHARACTERISED := cml_ef_2 cml_latch_2 cml_div2_2 cml_ef_4 cml_latch_4 cml_div2_4
PARTS := cml_ef_2.tables cml_latch_2.tables cml_latch_2.constraints cml_div2_2.tables \
	cml_ef_4.tables cml_latch_4.tables cml_latch_4.constraints cml_div2_4.tables
TYPICAL := build/lib/cml_tt_3p30V_25C.lib
LIBERTY := $(TYPICAL) build/lib/cml_slow_3p135V_85C.lib
CHAR_TOOLS := char/characterise.tcl char/simulate.tcl char/measure.tcl char/wave.tcl \
	char/config.tcl char/cells.tcl benches/lib/ngspice.tcl signoff/cml.toml signoff/cml.limits.toml
CHAR_NETLISTS := $(CHARACTERISED:%=build/extracted/%.spice) build/extracted/cml_bias_2.spice
LIBERTY_TOOLS := char/liberty.tcl char/config.tcl char/cells.tcl $(CHARACTERISED:%=lef/%.lef)

# datasheets read the swing bench from a signoff sim run of their own
DATASHEETS := $(CHARACTERISED:%=build/doc/%.md)
SWING_RUNS := build/signoff/cml.sim.swing/spec/swing

.PHONY: all liberty datasheets test unit signoff clean div_compare div_project sensitivity lock ring_ties route_pins kit_psd
.DELETE_ON_ERROR:
.SECONDARY:

SENSITIVITY_PLOTS := build/doc/cml_div2_2_sensitivity.svg build/doc/cml_div2_4_sensitivity.svg

all: $(SCHEMATICS) $(LAYOUTS) $(VERILOG) $(LIBERTY) $(DATASHEETS) $(SENSITIVITY_PLOTS) build/doc/div_projection.svg

liberty: $(LIBERTY)

datasheets: $(DATASHEETS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/netlist.tcl
	tclsh xschem/netlist.tcl $* build/xschem

# magic writes the lef beside the raw gds; a generator of one function
# (magic/cml_ef.tcl) draws each of its drives from the CELL it is given
MAGIC_GENERATE = @mkdir -p build/mag build/log && \
	echo "CELL=$(basename $(@F)) magic $<" && \
	CELL=$(basename $(@F)) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
		> build/log/$(basename $(@F)).magic.log 2>&1 </dev/null && \
	test -s build/lef/$(basename $(@F)).lef

build/mag/%.gds: magic/%.tcl $(SLICE) magic/lib/latch.tcl
	$(MAGIC_GENERATE)

build/mag/cml_ef_%.gds: magic/cml_ef.tcl $(SLICE)
	$(MAGIC_GENERATE)

build/mag/cml_latch_%.gds: magic/cml_latch.tcl $(SLICE) magic/lib/latch.tcl
	$(MAGIC_GENERATE)

build/mag/cml_div2_%.gds: magic/cml_div2.tcl $(SLICE) magic/lib/latch.tcl
	$(MAGIC_GENERATE)

# rows read the built slices
build/mag/abutment_array.gds: build/mag/cml_bias_2.gds build/mag/cml_ef_2.gds build/mag/cml_latch_2.gds build/mag/cml_div2_2.gds \
	build/mag/cml_ef_4.gds build/mag/cml_latch_4.gds build/mag/cml_div2_4.gds magic/lib/row.tcl
build/mag/central_chain.gds: build/mag/cml_bias_2.gds build/mag/cml_ef_2.gds build/mag/cml_div2_2.gds magic/lib/row.tcl
build/mag/front58.gds: build/mag/cml_bias_2.gds build/mag/cml_ef_4.gds build/mag/cml_div2_4.gds \
	build/mag/cml_ef_2.gds build/mag/cml_div2_2.gds magic/lib/row.tcl

build/gds/%.gds: build/mag/%.gds magic/lib/extblock.py
	@mkdir -p build/gds
	$(PYTHON_EXE) magic/lib/extblock.py $< $@

build/verilog/%.v: xschem/%.sym char/verilog.tcl char/functions.tcl benches/lib/ngspice.tcl
	tclsh char/verilog.tcl $* build/verilog

# characterised cells take their specify block from the typical liberty
$(CHARACTERISED:%=build/verilog/%.v): build/verilog/%.v: xschem/%.sym char/verilog.tcl \
		char/functions.tcl char/specify.tcl char/liberty.tcl benches/lib/ngspice.tcl $(TYPICAL)
	tclsh char/verilog.tcl $* build/verilog $(TYPICAL)

# build/char/CORNER/CELL.PART.dict
build/char/%.dict: $(CHAR_TOOLS) $(CHAR_NETLISTS)
	tclsh char/characterise.tcl $(patsubst %/,%,$(dir $*)) $(basename $(notdir $*)) \
		$(subst .,,$(suffix $*)) $@

build/lib/cml_tt_%.lib: $(PARTS:%=build/char/tt/%.dict) $(LIBERTY_TOOLS)
	tclsh char/liberty.tcl tt build/lib $(filter %.dict,$^)
	@test -s $@

build/lib/cml_slow_%.lib: $(PARTS:%=build/char/slow/%.dict) $(LIBERTY_TOOLS)
	tclsh char/liberty.tcl slow build/lib $(filter %.dict,$^)
	@test -s $@

$(SWING_RUNS)/tt_vdd_3.3/run.log: $(LAYOUTS) $(SCHEMATICS) benches/swing.sp signoff/cml.toml
	@mkdir -p build/log
	signoff sim signoff/cml.toml swing > build/log/swing.sim.log 2>&1

# the divider pages read their sweeps and self-oscillation from runs of their
# own; signoff sim exits 1 on a missed row, which is no failure of the run.
# div_selfosc runs every divider, so it needs the cells of both drives
DIVIDER_NETLISTS := build/extracted/cml_bias_2.spice build/extracted/cml_ef_2.spice build/extracted/cml_div2_2.spice
DIVIDER_4_NETLISTS := build/extracted/cml_bias_2.spice build/extracted/cml_ef_2.spice \
	build/extracted/cml_ef_4.spice build/extracted/cml_div2_4.spice
DIVIDER_TOOLS := benches/lib/divider.tcl benches/lib/ngspice.tcl signoff/cml.toml
divider_run = build/signoff/cml.sim.$(1)/spec/$(1)/slow/command.log

# the bench is the fifth part of the run's path
DIVIDER_SIM = @mkdir -p build/log && bench=$(word 5,$(subst /, ,$@)) && \
	echo "signoff sim signoff/cml.toml $$bench" && \
	{ signoff sim signoff/cml.toml $$bench > build/log/$$bench.sim.log 2>&1 || \
		grep -q '^row .*, missed:' build/log/$$bench.sim.log; } && \
	test -s $@

$(call divider_run,div_sweep_2): benches/div_sweep.tcl $(DIVIDER_TOOLS) $(DIVIDER_NETLISTS)
	$(DIVIDER_SIM)

$(call divider_run,div_sweep): benches/div_sweep.tcl $(DIVIDER_TOOLS) $(DIVIDER_4_NETLISTS)
	$(DIVIDER_SIM)

$(call divider_run,div_sweep_4_budget): benches/div_sweep.tcl $(DIVIDER_TOOLS) $(DIVIDER_4_NETLISTS)
	$(DIVIDER_SIM)

$(call divider_run,div_selfosc): benches/div_selfosc.tcl $(DIVIDER_TOOLS) $(DIVIDER_NETLISTS) $(DIVIDER_4_NETLISTS)
	$(DIVIDER_SIM)

# toggle rates of the followers and latches, the dividers' sensitivity curves
# and the devices of each corner, for the pages
TOGGLE_TOOLS := benches/toggle.tcl $(DIVIDER_TOOLS) benches/lib/load_budget.tcl benches/swing.sp

$(call divider_run,toggle_ef_2): $(TOGGLE_TOOLS) build/extracted/cml_bias_2.spice build/extracted/cml_ef_2.spice
	$(DIVIDER_SIM)

$(call divider_run,toggle_ef_4): $(TOGGLE_TOOLS) build/extracted/cml_bias_2.spice build/extracted/cml_ef_4.spice
	$(DIVIDER_SIM)

$(call divider_run,toggle_latch_2): $(TOGGLE_TOOLS) build/extracted/cml_bias_2.spice build/extracted/cml_ef_2.spice \
		build/extracted/cml_latch_2.spice
	$(DIVIDER_SIM)

$(call divider_run,toggle_latch_4): $(TOGGLE_TOOLS) build/extracted/cml_bias_2.spice build/extracted/cml_ef_4.spice \
		build/extracted/cml_latch_4.spice
	$(DIVIDER_SIM)

$(call divider_run,div_sensitivity_2): benches/div_sensitivity.tcl benches/lib/pool.tcl $(DIVIDER_TOOLS) $(DIVIDER_NETLISTS)
	$(DIVIDER_SIM)

$(call divider_run,div_sensitivity_4): benches/div_sensitivity.tcl benches/lib/pool.tcl $(DIVIDER_TOOLS) $(DIVIDER_4_NETLISTS)
	$(DIVIDER_SIM)

$(call divider_run,devices): benches/devices.tcl benches/lib/ngspice.tcl signoff/cml.toml build/extracted/cml_bias_2.spice \
		build/extracted/cml_latch_2.spice
	$(DIVIDER_SIM)

# every mismatch sample of the div_lock row at a divider's nominal toggle rate
# at tt and below it; the rate is the sweep's fmax_in_ghz
sweep_fmax = $$(sed -n 's/^fmax_in_ghz = \([0-9.]*\)$$/\1/p' build/signoff/cml.sim.$(1)/spec/$(1)/tt/command.log)
DIV_LOCK_TOOLS := benches/div_lock_search.tcl benches/div_lock.tcl benches/lib/pool.tcl char/config.tcl $(DIVIDER_TOOLS)

build/div_lock/cml_div2_2/report.txt: $(call divider_run,div_sweep_2) $(DIV_LOCK_TOOLS) $(DIVIDER_NETLISTS)
	@mkdir -p $(@D)
	tclsh benches/div_lock_search.tcl cml_div2_2 $(call sweep_fmax,div_sweep_2) $@

build/div_lock/cml_div2_4/report.txt: $(call divider_run,div_sweep) $(DIV_LOCK_TOOLS) $(DIVIDER_4_NETLISTS)
	@mkdir -p $(@D)
	tclsh benches/div_lock_search.tcl cml_div2_4 $(call sweep_fmax,div_sweep) $@

# both searches, kept in doc/div_lock with a record of their inputs, which the
# unit tests hold to the checkout; the pages hold each report's nominal to
# the sweep of the same build. At 4ba9172 the searches ran 162 and 210 samples
# three at a time in 19 and 25 minutes, so CI leaves them out and the pages
# read the kept reports
lock: build/div_lock/cml_div2_2/report.txt build/div_lock/cml_div2_4/report.txt \
		benches/keep_lock.tcl benches/lib/kept.tcl
	tclsh benches/keep_lock.tcl

# the div_lock row's samples as signoff draws them, which the unit tests
# hold div_lock_search's own samples to
DIV_LOCK_SAMPLE := build/signoff/cml.sim.div_lock/spec/div_lock/tt_sample_1/command.log

$(DIV_LOCK_SAMPLE): benches/div_lock.tcl $(DIVIDER_TOOLS) $(DIVIDER_4_NETLISTS)
	@mkdir -p build/log
	{ signoff sim -j 3 signoff/cml.toml div_lock > build/log/div_lock.sim.log 2>&1 || \
		grep -q '^row .*, missed:' build/log/div_lock.sim.log; } && test -s $@

# the sensitivity runs of both dividers, kept in doc/sensitivity with a record
# of their inputs, which the unit tests hold to the checkout; both corners of
# both benches at once took 30 minutes on eight cores at 55f64b9, the slow
# corner of div_sensitivity_4 the longest, so CI leaves the runs out and the
# pages and plots read the kept ones
sensitivity: $(call divider_run,div_sensitivity_2) $(call divider_run,div_sensitivity_4) \
		benches/keep_sensitivity.tcl benches/lib/kept.tcl char/config.tcl signoff/cml.limits.toml
	tclsh benches/keep_sensitivity.tcl

# the sensitivity plot of each divider page, from both corners' kept runs
kept_runs = $(foreach corner,tt slow,doc/sensitivity/$(1)/$(corner))
kept_files = $(foreach run,$(call kept_runs,$(1)),$(run)/div_sensitivity.csv $(run)/output.txt $(run)/command.txt)

build/doc/cml_div2_2_sensitivity.svg: $(call kept_files,div_sensitivity_2) benches/plot_sensitivity.tcl
	@mkdir -p $(@D)
	tclsh benches/plot_sensitivity.tcl cml_div2_2 $@ $(call kept_runs,div_sensitivity_2)

build/doc/cml_div2_4_sensitivity.svg: $(call kept_files,div_sensitivity_4) benches/plot_sensitivity.tcl
	@mkdir -p $(@D)
	tclsh benches/plot_sensitivity.tcl cml_div2_4 $@ $(call kept_runs,div_sensitivity_4)

build/doc/cml_ef_2.md: $(call divider_run,toggle_ef_2)
build/doc/cml_ef_4.md: $(call divider_run,toggle_ef_4)
build/doc/cml_latch_2.md: $(call divider_run,toggle_latch_2)
build/doc/cml_latch_4.md: $(call divider_run,toggle_latch_4)
build/doc/cml_div2_2.md: $(call divider_run,div_sweep_2) $(call divider_run,div_selfosc) \
	$(call kept_files,div_sensitivity_2) doc/sensitivity/inputs.txt doc/div_lock/cml_div2_2.txt
build/doc/cml_div2_4.md: $(call divider_run,div_sweep) $(call divider_run,div_sweep_4_budget) \
	$(call divider_run,div_selfosc) $(call kept_files,div_sensitivity_4) doc/sensitivity/inputs.txt \
	doc/div_lock/cml_div2_4.txt
$(DATASHEETS): $(call divider_run,devices) char/config.tcl signoff/cml.toml

# the drive 4 latch pages hold their wiring to the projection's table
build/doc/cml_latch_4.md build/doc/cml_div2_4.md: doc/div_projection.txt

build/doc/%.md: char/datasheet.tcl char/liberty.tcl char/wiring.tcl benches/lib/divider.tcl benches/lib/kept.tcl \
		benches/keep_sensitivity.tcl benches/keep_lock.tcl benches/div_lock_search.tcl \
		$(LIBERTY) lef/%.lef \
		build/extracted/%.spice $(SWING_RUNS)/tt_vdd_3.3/run.log signoff/pending template/slice.tcl
	tclsh char/datasheet.tcl $* build/doc build/lib $(SWING_RUNS)

# the headroom tests simulate the extracted netlists; signoff extract reads the
# schematic netlist of every cell inside the one it extracts, so each
# extraction waits for all of them
build/extracted/%.spice: build/gds/%.gds $(SCHEMATICS)
	signoff extract signoff/cml.toml $*

unit: $(EXTRACTED) $(DATASHEETS) $(DIV_LOCK_SAMPLE)
	tclsh tests/run.tcl

# search of div_sweep against a fine linear sweep, at tt on the extracted divider;
# about ten minutes on three cores, so CI leaves it out
div_compare: build/extracted/cml_bias_2.spice build/extracted/cml_ef_2.spice build/extracted/cml_div2_2.spice
	tclsh benches/div_compare.tcl tt doc/div_sweep_compare.txt

# drive 4 divider projected from the extracted drive 2 netlists in div_sweep,
# ten searches and up to three more three at a time; about five minutes on
# three cores, so CI leaves it out
div_project: build/extracted/cml_bias_2.spice build/extracted/cml_ef_2.spice build/extracted/cml_div2_2.spice
	tclsh benches/div_project.tcl doc/div_projection.txt

# the projection's plot, drawn from its committed report
build/doc/div_projection.svg: doc/div_projection.txt benches/plot_projection.tcl benches/lib/ngspice.tcl
	@mkdir -p build/doc
	tclsh benches/plot_projection.tcl doc/div_projection.txt $@

# substrate contacts on both sides of every npn13G2 ring, which no kit rule covers
ring_ties: $(LAYOUTS) checks/ring_ties.tcl checks/ring_ties.py benches/lib/layout.tcl benches/lib/layout.py \
		template/slice.tcl
	tclsh checks/ring_ties.tcl build/ring_ties.txt $(LAYOUTS)

# the pSD that each written layout adds inside an npn13G2 against the kit cell's own,
# and each of magic's CIF feedback boxes against those pieces
KIT_PSD := $(CELLS:%=build/kit_psd/%.txt)

kit_psd: $(KIT_PSD)
	@grep -H '^KIT PSD' $(KIT_PSD)

build/kit_psd/%.txt: build/gds/%.gds checks/kit_psd.py checks/ring_ties.py benches/lib/layout.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) checks/kit_psd.py $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds \
		$< build/log/$*.magic.log > $@ || { tail -5 $@; exit 1; }

# each lef just written as a macro in OpenROAD, its signal pins routed to die pins;
# the rebuilt check holds the committed lef to it
ROUTES := $(CELLS:%=build/route/%/report.txt)

route_pins: $(ROUTES)
	@cat $(ROUTES) | grep '^ROUTE PINS'

build/route/%/report.txt: build/gds/%.gds checks/route_pins.tcl checks/route_judge.tcl template/slice.tcl
	@mkdir -p $(@D)
	ROUTE_CELL=$* ROUTE_LEF=build/lef/$*.lef ROUTE_DIR=$(@D) openroad -exit -no_init checks/route_pins.tcl \
		> $(@D)/openroad.log 2>&1 || { tail -20 $(@D)/openroad.log; exit 1; }
	tclsh checks/route_judge.tcl $(@D)/shapes.txt > $@ || { cat $@; exit 1; }

signoff: all
	signoff run signoff/cml.toml

# the unit tests extract through signoff, so the whole signoff run waits for them
test:
	$(MAKE) all ring_ties route_pins kit_psd unit
	$(MAKE) signoff

clean:
	rm -rf build
