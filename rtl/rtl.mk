# Logic of the transistor loop runs, built for ngspice's d_cosim. Paths are from the project root.

PYTHON ?= python3
COSIM_DIR := build/cosim
RTL_COSIM_SOURCES := rtl/integ.sv rtl/mash111.sv rtl/purtick_cosim.sv
SETTLE_COSIM_SOURCES := $(RTL_COSIM_SOURCES) benches/settle_cosim.sv

.PHONY: cosim cosim-clean rtl-test

# vlnggen names its output after a .v source, so with .sv sources it writes `.so` and `_obj_dir`.
# It also exits with 0 when Verilator fails, so we check the library and the port order ourselves.
# The library is replaced by a rename because a running ngspice may have the old one mapped.
# $(1) top module, $(2) sources, $(3) inputs.h lines, $(4) outputs.h lines
define cosim_library
$(COSIM_DIR)/$(1).so: $(2) rtl/rtl.mk
	rm -rf $(COSIM_DIR)/$(1)
	mkdir -p $(COSIM_DIR)/$(1)
	cd $(COSIM_DIR)/$(1) && ngspice -- vlnggen --build-jobs 2 --top-module $(1) \
		$$(abspath $(2)) < /dev/null > build.log 2>&1 \
		|| { cat build.log; exit 1; }
	@test -f $(COSIM_DIR)/$(1)/.so || { cat $(COSIM_DIR)/$(1)/build.log; echo "cosim: vlnggen made no library"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' $(3) | cmp -s - $(COSIM_DIR)/$(1)/_obj_dir/inputs.h \
		|| { cat $(COSIM_DIR)/$(1)/_obj_dir/inputs.h; echo "cosim: input ports out of order"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' $(4) | cmp -s - $(COSIM_DIR)/$(1)/_obj_dir/outputs.h \
		|| { cat $(COSIM_DIR)/$(1)/_obj_dir/outputs.h; echo "cosim: output ports changed"; exit 1; }
	cp $(COSIM_DIR)/$(1)/.so $$@.new
	mv $$@.new $$@
endef

$(eval $(call cosim_library,purtick_cosim,$(RTL_COSIM_SOURCES),\
	'VL_DATA(8,pins_a,7,0)' 'VL_DATA(16,pins_b,15,0)' 'VL_DATA(,pins_c,25,0)',\
	'VL_DATA(16,pins_out,15,0)'))

# the settling run's logic, with the behavioural divider of the loop bench
$(eval $(call cosim_library,settle_cosim,$(SETTLE_COSIM_SOURCES),\
	'VL_DATA(8,pins_a,7,0)' 'VL_DATA(16,pins_b,15,0)' 'VL_DATA(,pins_c,26,0)',\
	'VL_DATA(,pins_out,16,0)'))

cosim: $(COSIM_DIR)/purtick_cosim.so $(COSIM_DIR)/settle_cosim.so

cosim-clean:
	rm -rf $(COSIM_DIR)

rtl-test: cosim
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_cosim.py tests/test_logic_rtl.py
