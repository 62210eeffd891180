# Enable buffer removed by placement

## 1. Symptom

After the first complete run of scripts/flow.sh, 6_final.v held `assign en_buf = en;`, and the hold path from en to en_buf had no cell in it.

## 2. Cause

Synthesis keeps the buffer between en and en_buf, but timing-driven global placement removes buffers first, and buffer_ports then skips a net that runs from an input port straight to an output port. The rail driver's level shifter would have been driven from the EN pin through a bare wire across the block.

## 3. Fix

flow/boglpf_ctrl/keep_enable_buffer.tcl, run before global placement, marks the cell that drives en_buf dont_touch and fails if it does not find exactly one. The routed netlist now has one sg13g2_buf_1 from en to en_buf.
