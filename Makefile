# lirbandgap: targets.  signoff, ngspice and tclsh must be on PATH (see README, "Tools").
CONFIG := signoff/bandgap.toml

.PHONY: help vref test signoff bench lock clean layout model picture mc-breakdown crossings startup-need noise-breakdown startup-skew plots trim-mismatch supply-sweep model-codes noise-units

help:
	@echo "make vref      the reference's main bench (Vref over temperature) at tt, every block extracted"
	@echo "make test      the project's own tests (tests/all.tcl)"
	@echo "make signoff   signoff run on every configuration in signoff/ (what CI does after the tests)"
	@echo "make bench B=name [C=corner]   one bench at one corner while designing"
	@echo "make lock      compare the project's copy of the locked limits with ../shared/lock"
	@echo "make layout    the drawn macro's GDS and LEF (build/layout/bgr.gds, bgr.lef) and each block's GDS, from layout/*.tcl"
	@echo "make model     the Verilog-A model compiled by OpenVAF (build/model/bgr.osdi)"
	@echo "Records kept outside CI (results in doc/records.md):"
	@echo "make mc-breakdown   untrimmed Vref spread by device group, 30 samples at tt, schematic"
	@echo "make crossings      the short benches at the crossings of benches/records.toml"
	@echo "make startup-need   start-up with each start-up circuit removed, corners and crossings"
	@echo "make noise-breakdown  0.1-10 Hz output noise by device at tt"
	@echo "make noise-units    noise and pnp spread of pnp array candidates, and pair 2's tail swept, schematic"
	@echo "make startup-skew   start-up at -40 C with 3-sigma amplifier offsets towards off, schematic"
	@echo "make plots          the datasheet's curves (doc/*.png) at tt, extracted core"
	@echo "make trim-mismatch  the trim procedure on 30 mismatch samples at tt, extracted core"
	@echo "make supply-sweep   Vref at code 128 over the supply at tt, ss_cold and ff_hot, extracted core"
	@echo "make model-codes    the model fitted at tt, ss_cold and ff_hot: all 256 codes over temperature"

vref: layout
	signoff sim $(CONFIG) vref --corner tt
	signoff sim $(CONFIG) curvature --corner tt
	signoff sim benches/records.toml curvature_off --corner tt --schematic

test:
	tclsh tests/all.tcl

C ?= tt
bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn blocks' GDS, each from its Magic script under layout/.  Magic exits 0 after a script
# error, so its log is read too.
LEAVES := bgr_bias bgr_ptat bgr_ctat
define magic_gds
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > $(@:.gds=.log) 2>&1 || { tail -20 $(@:.gds=.log); exit 1; }
	@! grep -n "Error" $(@:.gds=.log)
	test -s $@
endef

layout: build/layout/bgr.gds build/layout/bgr_core.gds $(LEAVES:%=build/layout/%.gds)
build/layout/bgr.gds: layout/bgr.tcl layout/draw.tcl build/layout/bgr_core.gds $(LEAVES:%=build/layout/%.gds)
	rm -f build/layout/bgr.lef
	$(magic_gds)
	test -s build/layout/bgr.lef
build/layout/bgr_core.gds: layout/bgr_core.tcl layout/bgr_amp.tcl layout/bgr_pnp.tcl layout/bgr_res.tcl layout/draw.tcl
	$(magic_gds)
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	$(magic_gds)

# the Verilog-A model, compiled for ngspice
model: build/model/bgr.osdi
build/model/bgr.osdi: model/bgr.va
	mkdir -p build/model
	openvaf model/bgr.va -o $@

signoff: layout model
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; \
	done

lock:
	signoff lock

clean:
	rm -rf build

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/bgr_core.gds doc/bgr_core.png
	$(PYTHON_EXE) layout/picture.py build/layout/bgr.gds doc/bgr.png

mc-breakdown:
	tclsh scripts/mc_breakdown.tcl

crossings: layout
	tclsh scripts/crossings.tcl

startup-need:
	tclsh scripts/startup_need.tcl

noise-breakdown: layout
	tclsh scripts/noise_breakdown.tcl

noise-units:
	tclsh scripts/noise_units.tcl

startup-skew:
	for c in tt ss_cold ff_hot; do signoff sim benches/records.toml startup_skew --corner $$c --schematic --at temp=-40 | head -1; done

# matplotlib, pinned, in a venv of its own under build/
PLOTENV := build/plotenv
$(PLOTENV)/ready:
	rm -rf $(PLOTENV)
	python3 -m venv $(PLOTENV)
	$(PLOTENV)/bin/pip install --quiet matplotlib==3.11.2 numpy==2.4.6
	touch $@

plots: layout $(PLOTENV)/ready
	$(PLOTENV)/bin/python scripts/plots.py plots

trim-mismatch: layout
	python3 scripts/plots.py trim-mismatch

supply-sweep: layout $(PLOTENV)/ready
	$(PLOTENV)/bin/python scripts/plots.py supply-sweep

model-codes: layout model
	tclsh scripts/model_codes.tcl
