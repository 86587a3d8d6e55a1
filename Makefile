CELLS := cml_bias_2 cml_ef_2 cml_latch_2 abutment_array
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

SCHEMATICS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SLICE := template/slice.tcl magic/lib/slice.tcl

.PHONY: all test unit signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: $(SCHEMATICS) $(LAYOUTS) $(VERILOG)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/netlist.tcl
	tclsh xschem/netlist.tcl $* build/xschem

# magic writes the lef beside the raw gds
build/mag/%.gds: magic/%.tcl $(SLICE)
	@mkdir -p build/mag build/log
	magic -dnull -noconsole -rcfile $(MAGICRC) magic/$*.tcl > build/log/$*.magic.log 2>&1 </dev/null
	@test -s build/lef/$*.lef

# the array reads the built slices
build/mag/abutment_array.gds: build/mag/cml_bias_2.gds build/mag/cml_ef_2.gds build/mag/cml_latch_2.gds

build/gds/%.gds: build/mag/%.gds magic/lib/extblock.py
	@mkdir -p build/gds
	$(PYTHON_EXE) magic/lib/extblock.py $< $@

build/verilog/%.v: xschem/%.sym char/verilog.tcl char/functions.tcl
	tclsh char/verilog.tcl $* build/verilog

# the headroom tests simulate the extracted netlists
build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract signoff/cml.toml $*

unit: $(EXTRACTED)
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/cml.toml

test: all unit signoff

clean:
	rm -rf build
