cosim_sequences := rw_pattern rw_mismatch access energy leakage power test_pause model_characterise model_compare
cosim_programs := march_func march_test $(cosim_sequences)
cosim_vvp := $(patsubst %,build/cosim/%.vvp,$(cosim_programs))
cosim_tester := benches/cosim/tester.sv
cosim_iverilog := iverilog -g2012 -Wall -I benches/cosim

.PHONY: cosim test-rtl test-cosim
.PRECIOUS: build/cosim/%.svh
all: cosim

cosim: $(cosim_vvp)

# march programs: the BIST itself on eight words across a row change
build/cosim/march_func.vvp build/cosim/march_test.vvp: build/cosim/march_%.vvp: \
    rtl/mbist.sv $(cosim_tester) benches/cosim/march_tester.sv
	@mkdir -p $(@D)
	$(cosim_iverilog) -s march_tester -Pmarch_tester.test_mode=$(if $(filter test,$*),1,0) \
	  -o $@ $^

# A sequence file becomes a Verilog function at build time, so a program carries its sequence and
# runs from any folder. A malformed line stops the build. A test-mode step may end in "lptest",
# which holds LPTEST high on it whatever the BIST's rule gives.
define sequence_to_verilog
BEGIN { steps = 0; background = "" }
{ sub(/#.*/, ""); if (NF == 0) next }
$$1 == "background" && NF == 2 && background == "" && $$2 ~ /^(zero|one|checker|rows)$$/ {
    background = $$2; next
}
(NF == 5 || (NF == 6 && $$1 == "test" && $$6 == "lptest")) && $$1 ~ /^(func|test)$$/ \
    && $$2 ~ /^(r|w0|w1|nop)$$/ && $$3 ~ /^([0-9]|1[0-5])$$/ && $$4 ~ /^([0-9]|1[0-5])$$/ \
    && $$5 ~ /^(late|setup|hold)$$/ {
    if (steps == 0 && $$5 == "hold") {
        printf "%s:%d: the first step has no earlier access to hold\n", FILENAME, FNR > "/dev/stderr"
        failed = 1; exit 1
    }
    operation = $$2 == "r" ? "read" : $$2 == "w0" ? "write0" : $$2 == "w1" ? "write1" : "nop"
    body = body sprintf("        %d: return {1'b%d, %s, 4'd%d, 4'd%d, %s, 1'b%d};\n", steps, \
                        $$1 == "test", operation, $$3, $$4, $$5, NF == 6)
    steps++; next
}
{ printf "%s:%d: cannot read '%s'\n", FILENAME, FNR, $$0 > "/dev/stderr"; failed = 1; exit 1 }
END {
    if (failed) exit 1
    if (background == "" || steps == 0) {
        printf "%s: needs a background line and at least one step\n", FILENAME > "/dev/stderr"; exit 1
    }
    printf "localparam logic [63:0] background = \"%s\";\nlocalparam int step_count = %d;\n\n", background, steps
    printf "function automatic step_t step_at(input int index);\n    case (index)\n%s", body
    printf "        default: return {1'b0, nop, 4'd0, 4'd0, late, 1'b0};\n    endcase\nendfunction\n"
}
endef
export sequence_to_verilog

build/cosim/%.svh: tests/cases/%.seq mk/cosim.mk
	@mkdir -p $(@D)
	awk "$$sequence_to_verilog" $< > $@.partial || { rm -f $@.partial; exit 1; }
	mv $@.partial $@

build/cosim/%.vvp: build/cosim/%.svh $(cosim_tester) benches/cosim/sequence_tester.sv \
    benches/cosim/sequence_steps.svh
	$(cosim_iverilog) -s sequence_tester -DSEQUENCE='"$<"' \
	  -o $@ $(cosim_tester) benches/cosim/sequence_tester.sv

# unit tests in plain Icarus
build/cosim/mbist_tb.vvp: rtl/mbist.sv tests/rtl/mbist_tb.sv
	@mkdir -p $(@D)
	$(cosim_iverilog) -s mbist_tb -o $@ $^

test-rtl: build/cosim/mbist_tb.vvp
	vvp -n $<

test-cosim: cosim
	python3 -m pytest -q tests/test_cosim.py
