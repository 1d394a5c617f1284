# Self-test logic for d_cosim

COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/selftest_cosim.so
COSIM_SOURCES := rtl/selftest_cosim.sv rtl/selftest.sv
COSIM_LOG     := $(COSIM_DIR)/vlnggen.log

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen takes its output name only from a .v source and exits 0 on a
# failed build, so the recipe renames its .so and checks that one was made.
# CFLAGS and CXXFLAGS are dropped to keep -march=native out of the build.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	@echo "cosim: building $@ from $(COSIM_SOURCES)"
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && env -u CFLAGS -u CXXFLAGS ngspice vlnggen -- \
	    --top-module selftest_cosim -j 2 $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_LOG); echo "cosim: vlnggen made no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@
	@echo "cosim: wrote $@"
