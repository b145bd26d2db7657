# Logic of the transistor loop run, built for ngspice's d_cosim. Paths are from the project root.

PYTHON ?= python3
RTL_COSIM_SOURCES := rtl/integ.sv rtl/mash111.sv rtl/purtick_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/purtick_cosim.so
VLNGGEN_DIR := $(COSIM_DIR)/vlnggen

.PHONY: cosim cosim-clean rtl-test

cosim: $(COSIM_LIB)

# vlnggen names its output after a .v source, so with .sv sources it writes `.so` and `_obj_dir`.
# It also exits with 0 when Verilator fails, so we check the library and the port order ourselves.
# The library is replaced by a rename because a running ngspice may have the old one mapped.
$(COSIM_LIB): $(RTL_COSIM_SOURCES) rtl/rtl.mk
	rm -rf $(VLNGGEN_DIR)
	mkdir -p $(VLNGGEN_DIR)
	cd $(VLNGGEN_DIR) && ngspice -- vlnggen --build-jobs 2 --top-module purtick_cosim \
		$(abspath $(RTL_COSIM_SOURCES)) < /dev/null > build.log 2>&1 \
		|| { cat build.log; exit 1; }
	@test -f $(VLNGGEN_DIR)/.so || { cat $(VLNGGEN_DIR)/build.log; echo "cosim: vlnggen made no library"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,pins_a,7,0)' 'VL_DATA(16,pins_b,15,0)' \
		'VL_DATA(,pins_c,24,0)' | cmp -s - $(VLNGGEN_DIR)/_obj_dir/inputs.h \
		|| { cat $(VLNGGEN_DIR)/_obj_dir/inputs.h; echo "cosim: input ports out of order"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,pins_out,15,0)' \
		| cmp -s - $(VLNGGEN_DIR)/_obj_dir/outputs.h \
		|| { cat $(VLNGGEN_DIR)/_obj_dir/outputs.h; echo "cosim: output ports changed"; exit 1; }
	cp $(VLNGGEN_DIR)/.so $@.new
	mv $@.new $@

cosim-clean:
	rm -rf $(COSIM_DIR)

rtl-test: $(COSIM_LIB)
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_cosim.py
