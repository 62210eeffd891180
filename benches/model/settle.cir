boglpf model: rail of the Verilog-A loop after a code step

* ============================================================================
* settle.cir  rail transient of the model from one code's lock
* ============================================================================

.include $SIGNOFF_DIR/model_card.spice

* The rail starts at the lock of the old code and the model holds the new
* code's tap, which is the step as the loop sees it. The ladder does not load
* the rail in the model, so its inputs are simply held at the common mode.
nfilter vcm vcm outp outn vcm vrail 0 boglpf_fitted
cp    outp 0 200f
cn    outn 0 200f
.ic v(vrail)={rail_start}

.control
set num_threads=1
tran 2n 4u uic
write settle.raw v(vrail)
.endc
.end
