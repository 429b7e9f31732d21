rumapdfront channel: the whole channel from PD release
* ----------------------------------------------------------------------------
* channel.sp   wake-up, trim code applied, three 10 uA pulses of 20 ns
* ----------------------------------------------------------------------------
.include spice/rumapdfront.spice
.include benches/harness.spice

.control
set rdy_node = xtb.xdut.xcore.rdy
.endc

.include benches/channel_pulses.spice
.end
