CORNER ?= tt
PYTHON ?= python3
BENCHES := band rx div16 coldstart rdac ldo_step psrr detector comparator pi flsamp cosim_check

.PHONY: all loop signoff rtl test ci clean $(BENCHES)

all: loop

loop: rtl
	signoff sim signoff/habqdll.toml loop --corner $(CORNER)

$(BENCHES):
	HABQDLL_CORNER=$(CORNER) $(PYTHON) benches/$@.py

rtl:
	$(MAKE) -C rtl lint
	$(PYTHON) rtl/build.py build/rtl 121 0 > /dev/null

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/habqdll.toml

ci:
	bash .ci/run

clean:
	rm -rf build
