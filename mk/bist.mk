bist_iverilog := iverilog -g2012 -Wall

.PHONY: bist march-model

build/bist/bist_bench.vvp: rtl/mbist.sv rtl/sram256x1_model.sv benches/bist/bist_bench.sv
	@mkdir -p $(@D)
	$(bist_iverilog) -s bist_bench -o $@ $^

build/bist/bist_reset.vvp: rtl/mbist.sv benches/bist/bist_reset.sv
	@mkdir -p $(@D)
	$(bist_iverilog) -s bist_reset -o $@ $^

# A run counts only if vvp ends normally and prints its figure exactly once. A failed check is
# reported by the figure itself, so the run still exits 0 then.
define bist_run
vvp -n $(1) $(3) > $(2) 2>&1; status=$$?; cat $(2); \
test $$status -eq 0 || { echo "$(1): vvp exited with status $$status"; exit 1; }; \
test "$$(grep -c '^$(4) = [0-9][0-9]*$$' $(2))" -eq 1 || { echo "$(2): not one line of $(4)"; exit 1; }
endef

# the sign-off command: the bench around the model, then the reset test
bist: build/bist/bist_bench.vvp build/bist/bist_reset.vvp
	@$(call bist_run,build/bist/bist_bench.vvp,build/bist/bist_bench.log,,failures)
	@$(call bist_run,build/bist/bist_reset.vvp,build/bist/bist_reset.log,,reset_unknowns)

# the full-array March C- on the model in both modes, as a table for the README
march-model: build/bist/bist_bench.vvp
	@$(call bist_run,build/bist/bist_bench.vvp,build/bist/march_model.log,+table,failures)
