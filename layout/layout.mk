# ============================================================================
# layout.mk  layout flow of the read-out core
# ============================================================================

LAYOUT_DIR    := build/layout
MAGIC         := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_DECK  := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
NETGEN_SETUP  := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
CORE_LEAVES   := cim_mirror cim_mirror_reference cim_fold cim_latch
CORE_NETS     := RBL HZ VS A1 A2 GU GL VGP VR X1 X2 O1 O2 T R1 S2 Q QB STBD STBB DOUT

.PHONY: layout layout-gds layout-drc layout-lvs layout-pex layout-png

layout: layout-drc layout-lvs layout-pex

layout-gds: $(LAYOUT_DIR)/cim_core.gds $(LAYOUT_DIR)/cim_core.spice

# ----------------------------------------------------------------------------
# Drawing and the LVS schematic
# ----------------------------------------------------------------------------

# the script writes every cell into the current folder
$(LAYOUT_DIR)/cim_core.gds: layout/cim_core.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/*.mag $(LAYOUT_DIR)/*.ext $@
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/cim_core.tcl > draw.log 2>&1
	@grep '^cim_core:' $(LAYOUT_DIR)/draw.log || { tail -20 $(LAYOUT_DIR)/draw.log; exit 1; }
	@test -s $@

$(LAYOUT_DIR)/cim_core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/cim_core.spice
	@mkdir -p $(LAYOUT_DIR)
	cat $^ > $@

# ----------------------------------------------------------------------------
# DRC: Magic's full rules, then the kit's KLayout deck on one thread
# ----------------------------------------------------------------------------

layout-drc: layout-gds
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/drc.tcl > magic_drc.log 2>&1
	@grep '^magic drc:' $(LAYOUT_DIR)/magic_drc.log || { tail -20 $(LAYOUT_DIR)/magic_drc.log; exit 1; }
	@grep -q '^magic drc: 0 errors' $(LAYOUT_DIR)/magic_drc.log
	klayout -b -r $(KLAYOUT_DECK) -rd input=$(CURDIR)/$(LAYOUT_DIR)/cim_core.gds -rd top_cell=cim_core \
	  -rd report=$(CURDIR)/$(LAYOUT_DIR)/klayout_drc.xml -rd thr=1 -rd feol=true -rd beol=true -rd offgrid=true \
	  > $(LAYOUT_DIR)/klayout_drc.log 2>&1
	python3 layout/drc_count.py $(LAYOUT_DIR)/klayout_drc.xml

# ----------------------------------------------------------------------------
# LVS and capacitance extraction
# ----------------------------------------------------------------------------

$(LAYOUT_DIR)/extract/cim_core_lvs.spice: $(LAYOUT_DIR)/cim_core.gds layout/extract.tcl
	@mkdir -p $(LAYOUT_DIR)/extract
	cd $(LAYOUT_DIR)/extract && $(MAGIC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1
	@test -s $@ && test -s $(LAYOUT_DIR)/extract/cim_core_pex.spice

# dummies (all four terminals on one net) are dropped before the match.
# netgen reports a match even where device sizes differ, so property errors
# fail the step as well.
layout-lvs: $(LAYOUT_DIR)/extract/cim_core_lvs.spice $(LAYOUT_DIR)/cim_core.spice
	awk '!($$1 ~ /^X/ && $$6 ~ /fet/ && $$2 == $$3 && $$3 == $$4 && $$4 == $$5)' $< \
	  > $(LAYOUT_DIR)/extract/cim_core_active.spice
	cd $(LAYOUT_DIR)/extract && netgen -batch lvs "cim_core_active.spice cim_core" \
	  "../cim_core.spice cim_core" $(NETGEN_SETUP) lvs.report > netgen.log 2>&1
	@grep -q 'Circuits match uniquely' $(LAYOUT_DIR)/extract/lvs.report \
	  || { echo "netgen lvs: no match, see $(LAYOUT_DIR)/extract/lvs.report"; exit 1; }
	@! grep -q 'Property errors were found' $(LAYOUT_DIR)/extract/lvs.report \
	  || { echo "netgen lvs: property errors, see $(LAYOUT_DIR)/extract/lvs.report"; exit 1; }
	@echo "netgen lvs: circuits match uniquely"

layout-pex: $(LAYOUT_DIR)/extract/cim_core_lvs.spice
	python3 scripts/net_caps.py $(LAYOUT_DIR)/extract/cim_core_pex.spice $(CORE_NETS)

# ----------------------------------------------------------------------------
# Picture for the datasheet
# ----------------------------------------------------------------------------

layout-png: $(LAYOUT_DIR)/cim_core.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/cim_core_layout.png -rd width=640
