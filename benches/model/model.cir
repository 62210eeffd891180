boglpf model: ac response and rail of the Verilog-A filter and loop

* ============================================================================
* model.cir  Verilog-A model with the bench source and ADC load
* ============================================================================

.include $ROOT/benches/fixture.spice
.include $SIGNOFF_DIR/model_card.spice

xsig  srcp srcn cm inp inn outp outn vcm 0 boglpf_signal
vsp   srcp cm dc 0 ac 0.5
vsn   srcn cm dc 0 ac 0.5 180
nfilter inp inn outp outn vcm vrail 0 boglpf_fitted

.control
set num_threads=1
op
echo "fit_rail_v $&v(vrail)"
ac dec 100 1e6 4e9
write model.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
