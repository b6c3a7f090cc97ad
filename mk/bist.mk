bist_iverilog := iverilog -g2012 -Wall

.PHONY: bist march-model march-window

build/bist/bist_bench.vvp: rtl/mbist.sv rtl/sram256x1_model.sv benches/bist/bist_bench.sv
	@mkdir -p $(@D)
	$(bist_iverilog) -s bist_bench -o $@ $^

build/bist/march_window.vvp: rtl/mbist.sv rtl/sram256x1_model.sv benches/bist/march_window.sv
	@mkdir -p $(@D)
	$(bist_iverilog) -s march_window -o $@ $^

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

# the model on the March benches' window of eight words, for the README's comparison with them
march-window: build/bist/march_window.vvp
	@$(call bist_run,build/bist/march_window.vvp,build/bist/march_window.log,,failures)

# the model over the energy bench's up(r0,w1) element in both modes, its no-operation cycles left out
build/model/energy_accesses.svh: tests/cases/energy.seq mk/cosim.mk
	@mkdir -p $(@D)
	grep -v '^test nop' $< | awk "$$sequence_to_verilog" > $@.partial || { rm -f $@.partial; exit 1; }
	mv $@.partial $@

build/model/energy_accesses.vvp: build/model/energy_accesses.svh benches/model/model_sequence.sv \
    rtl/sram256x1_model.sv benches/cosim/sequence_steps.svh
	$(bist_iverilog) -s model_sequence -I benches/cosim -DSEQUENCE='"$<"' -o $@ \
	  benches/model/model_sequence.sv rtl/sram256x1_model.sv

.PHONY: model-energy
model-energy: build/model/energy_accesses.vvp
	@$(call bist_run,$<,build/model/energy_accesses.log,,violations)
