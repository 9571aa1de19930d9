# lirbandgap: targets.  signoff, ngspice and tclsh must be on PATH (see README, "Tools").
CONFIG := signoff/bandgap.toml

.PHONY: help vref test signoff bench lock clean

help:
	@echo "make vref      the reference's main bench (Vref over temperature) at tt, on the schematic"
	@echo "make test      the project's own tests (tests/all.tcl)"
	@echo "make signoff   signoff run on every configuration in signoff/ (what CI does after the tests)"
	@echo "make bench B=name [C=corner]   one bench at one corner while designing"
	@echo "make lock      compare the project's copy of the locked limits with ../shared/lock"

vref:
	signoff sim $(CONFIG) vref --corner tt
	signoff sim $(CONFIG) curvature --corner tt

test:
	tclsh tests/all.tcl

C ?= tt
bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

signoff:
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; \
	done

lock:
	signoff lock

clean:
	rm -rf build
