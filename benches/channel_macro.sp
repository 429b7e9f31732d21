rumapdfront channel_macro: the whole channel on the extracted macro
* ----------------------------------------------------------------------------
* channel_macro.sp   channel pulses on the drawn macro, extracted
* ----------------------------------------------------------------------------
.include benches/harness.spice

* The extraction flattens the core, so rdy takes its flattened name
.control
set rdy_node = xtb.xdut.xcore_rdy
.endc

.include benches/channel_pulses.spice
.end
