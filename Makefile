# KHUB build and checks
PYTHON ?= python3
CONFIG := signoff/khub.toml

.PHONY: all gmid test signoff sim-tt crossings clean

all: gmid

# gm/ID tables for sizing, at the three sign-off corners
gmid: build/gmid/.done
build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build/gmid
	touch $@

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# every bench once at typical, for a quick look while designing
sim-tt:
	for bench in ac trim thd tran cmloop startup gm_dc gm_headroom gm_cm bias_dc; do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# capacitance against temperature, the crossings that the sign-off corners do not pair
crossings:
	signoff sim $(CONFIG) ac --corner slow --at temp=70
	signoff sim $(CONFIG) ac --corner fast --at temp=0
	signoff sim $(CONFIG) ac --corner fast --at vdd=1.2
	signoff sim $(CONFIG) trim --corner slow --at temp=70 --samples 0
	signoff sim $(CONFIG) trim --corner fast --at temp=0 --samples 0

clean:
	rm -rf build
