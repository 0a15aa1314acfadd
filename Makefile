# lahprims build

KITS := sky130 sg13g2
KIT ?= $(KITS)
CALLS ?= design/examples/example.tcl
BUILD ?= build
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = $(foreach kit,$(KIT),signoff/prims_$(kit).toml signoff/vga_$(kit).toml)

APT_PACKAGES = tcl tcllib make patch g++
TOOLS = magic klayout netgen ngspice signoff iverilog verilator

# the kits on which the VGA's layout is built and signed off
VGA_LAYOUT ?= sky130 sg13g2

SEED ?= 1
COUNT ?= 40
DRAW = $(BUILD)/draw/seed$(SEED)

.PHONY: all deps example edges check draw test signoff crosscheck wiring resistors characterise rtl vga clean

all: example

# install what apt can give, and stop where a kit tool is missing
deps:
	@dpkg -s $(APT_PACKAGES) >/dev/null 2>&1 || { apt-get update && apt-get install -y --no-install-recommends $(APT_PACKAGES); }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" && test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT must hold sky130A and ihp-sg13g2"; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }

example: deps $(addprefix example-,$(KIT))

# the example's single devices take the VGA's sizes
example-sky130: $(BUILD)/sky130/vga.params.tcl
example-sg13g2: $(BUILD)/sg13g2/vga.params.tcl

# SKY130 builds inside magic, which takes its arguments from LAH_ARGS
example-%:
	@echo "== building $(CALLS) on $*"
	$(if $(filter sky130,$*),LAH_ARGS="$* $(CALLS) $(BUILD)" $(MAGIC) lib/lah/build.tcl </dev/null,tclsh lib/lah/build.tcl $* $(CALLS) $(BUILD))

# build the edge call lists of each kit, the capacitor array's and the single
# devices' beside the example
edges: deps $(addprefix edges-,$(KIT))

edges-%:
	@$(MAKE) --no-print-directory example-$* CALLS=tests/cases/edges_$*.tcl
	@$(MAKE) --no-print-directory example-$* CALLS=tests/cases/caparray_edges.tcl
	@$(MAKE) --no-print-directory example-$* CALLS=tests/cases/device_edges_$*.tcl

# hold every built cell of each kit to its call record, and go on after a failure
check:
	@status=0; for kit in $(KIT); do tclsh lib/lah/check_cells.tcl $$kit $(BUILD) || status=1; done; exit $$status

# work the array benches' figures out again by hand, after signoff
crosscheck:
	@status=0; for kit in $(KIT); do tclsh tests/crosscheck_signoff.tcl $$kit || status=1; done; exit $$status

# hold the VGA's extracted wiring capacitance to a hand estimate on each kit,
# after signoff run signoff/vga_KIT.toml, and go on after a failure
wiring:
	@status=0; for kit in $(KIT); do \
		echo "== wiring capacitance on $$kit"; \
		tclsh benches/wiring_cap.tcl build/signoff/vga_$$kit/netlists/vga.spice $(BUILD)/$$kit/vga.lah vfb vout vinn || status=1; \
	done; exit $$status

# size the VGA, write its kit netlist and its benches
vga: deps rtl $(addprefix vga-,$(KIT))

vga-%: $(BUILD)/%/vga.params.tcl
	@echo "== netlisting the VGA on $*"
	tclsh lib/lah/write_netlist.tcl $* design/vga/vga.sp $(BUILD)/$*/vga.params.tcl $(BUILD)/$*/vga.spice
	tclsh benches/vga/write.tcl $* -params $(BUILD)/$*/vga.params.tcl -netlist $(BUILD)/$*/vga.spice -out $(BUILD)/$*/benches
	$(if $(filter $*,$(VGA_LAYOUT)),@$(MAKE) --no-print-directory example-$* CALLS=design/vga/vga.tcl)

# size the VGA from the kit's tables, and keep the parameters, which make
# would otherwise delete as an intermediate file
.PRECIOUS: $(BUILD)/%/vga.params.tcl
$(BUILD)/%/vga.params.tcl: design/vga/size.tcl design/vga/model.tcl characterisation/lookup.tcl \
		characterisation/%/gmid.tcl characterisation/%/resistors.tcl signoff/vga_%.limits.toml
	@echo "== sizing the VGA on $*"
	tclsh design/vga/size.tcl $* -params $@ -report $(BUILD)/$*/vga.sizing.txt

# simulate the kits' resistor units for lah::resarray, whose tables are committed
resistors: deps
	@for kit in $(KIT); do tclsh characterisation/resistors.tcl $$kit || exit 1; done

# simulate the kits' transistors for the gm/Id, noise and switch tables, and the resistor units
characterise: resistors
	@for kit in $(KIT); do tclsh characterisation/gmid.tcl $$kit || exit 1; done

# build random legal calls and check their cells' DRC, LVS and extraction
draw: deps $(addprefix draw-,$(KIT))

draw-%:
	@mkdir -p $(DRAW)
	tclsh tests/draw_calls.tcl $* $(SEED) $(COUNT) > $(DRAW)/calls_$*.tcl
	@$(MAKE) --no-print-directory example-$* CALLS=$(DRAW)/calls_$*.tcl BUILD=$(DRAW)
	@printf 'include = "signoff/prims_%s.limits.toml"\n\n[library]\ncells = [%s]\nlayout = "%s/%s/gds/{cell}.gds"\nschematic = "%s/%s/{cell}.spice"\n' \
		$* "$$(seq -s, -f '"c%g"' 0 $$(($(COUNT) - 1)))" $(DRAW) $* $(DRAW) $* > $(DRAW)/draw_$*_$(SEED).toml
	signoff run $(DRAW)/draw_$*_$(SEED).toml --only drc,lvs,pex

test: deps
	tclsh tests/all.tcl

signoff: example edges vga
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# build the decoder's Verilator model, and its d_cosim subcircuit with $ROOT filled in for plain ngspice runs
# vlnggen exits 0 when Verilator fails, so the model file itself is the test of success.
rtl:
	@mkdir -p $(BUILD)/rtl
	@if [ ! -f $(BUILD)/rtl/gain_decoder.so ] || [ rtl/gain_decoder.v -nt $(BUILD)/rtl/gain_decoder.so ]; then \
		echo "== building the decoder model in $(BUILD)/rtl"; \
		rm -rf $(BUILD)/rtl/gain_decoder.so $(BUILD)/rtl/gain_decoder_obj_dir; \
		(cd $(BUILD)/rtl && ngspice vlnggen $(CURDIR)/rtl/gain_decoder.v > vlnggen.log 2>&1); \
	fi
	@test -f $(BUILD)/rtl/gain_decoder.so || { cat $(BUILD)/rtl/vlnggen.log; echo "vlnggen built no decoder model"; exit 1; }
	@{ echo "* Written by make rtl from benches/vga/decoder_cosim.sp, with the project's root for \$$ROOT"; \
		sed -e 's|\$$ROOT/build/rtl/|$(abspath $(BUILD))/rtl/|g' -e 's|\$$ROOT\b|$(CURDIR)|g' -e 's|\$${ROOT}|$(CURDIR)|g' \
		benches/vga/decoder_cosim.sp; } > $(BUILD)/rtl/decoder_cosim.sp

clean:
	rm -rf $(BUILD)
