# Drawn blocks and the isolated p-well proof

DRAWN := detector vtc_core bias
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
NETGEN_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
PYTHON_EXE ?= python3
PROOF := build/layout/pwell_proof

.PHONY: layout merged pwell-proof sink-probe test-probe

layout: $(DRAWN:%=build/layout/%.gds)

# Sign off drawn blocks on their current layout; the channel simulates their
# extraction with its parallel units merged
signoff: layout merged

merged: $(DRAWN:%=build/merged/%.spice)

# Magic's extraction of a drawn block, as signoff makes it for the block's own configuration
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

# The same netlist with each set of parallel units as one device of m units
build/merged/%.spice: build/extracted/%.spice scripts/merge_parallel.tcl
	@mkdir -p $(@D)
	tclsh scripts/merge_parallel.tcl $< $@

# Draw a block with Magic
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< </dev/null

# Make the bias resistors from the kit's PCells before Magic reads them
build/layout/bias_resistors.gds: layout/bias_resistors.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $<

build/layout/bias.gds: build/layout/bias_resistors.gds

# Draw, extract, check and match one nfet in an isolated p-well
pwell-proof:
	@mkdir -p build/layout
	$(MAGIC) layout/pwell_proof.tcl </dev/null
	@echo "pwell-proof: body of the extracted nfet"
	grep -E '^X0 [^ ]+ [^ ]+ [^ ]+ b sg13_lv_nmos ' $(PROOF).spice
	@echo "pwell-proof: KLayout DRC on one thread"
	rm -rf $(PROOF)_drc
	$(PYTHON_EXE) $(KLAYOUT_DRC) --path=$(PROOF).gds --topcell=pwell_proof \
	    --mp=1 --density_thr=1 --no_density --run_dir=$(PROOF)_drc >$(PROOF)_drc.log 2>&1
	test "$$(grep -c '<item>' $(PROOF)_drc/pwell_proof_pwell_proof_full.lyrdb)" = 0
	@echo "pwell-proof: netgen against the one-device schematic"
	printf '%s\n' '* pwell_proof schematic' '.subckt pwell_proof d g s b iso' \
	    'XM1 d g s b sg13_lv_nmos w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u' \
	    '.ends' >$(PROOF)_schematic.spice
	netgen -batch lvs "$(PROOF).spice pwell_proof" "$(PROOF)_schematic.spice pwell_proof" \
	    $(NETGEN_SETUP) $(PROOF)_lvs.log >/dev/null 2>&1
	grep -q 'Final result: Circuits match uniquely' $(PROOF)_lvs.log
	! grep -q 'Property errors' $(PROOF)_lvs.log
	@echo "pwell-proof: PASS"

# Operating point of every sink path device at the trip of the 0.1 V ramp, in
# both modes, outside CI (make sink-probe PROBE_CORNER=ss PROBE_SUPPLY=1.08)
PROBE_CORNER ?= ff
PROBE_SUPPLY ?= 1.08
PROBE_SOURCE ?= extracted

sink-probe: test-probe netlist merged
	tclsh scripts/sink_probe.tcl $(PROBE_CORNER) $(PROBE_SUPPLY) $(PROBE_SOURCE)

test-probe:
	tclsh tests/test_probe.tcl
