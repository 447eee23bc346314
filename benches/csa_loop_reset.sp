LOUPE csa_loop_reset: phase margin of the charge amplifier in reset
* ------------------------------------------------------------------------------
* csa_loop_reset.sp
* Loop gain of the CSA while cal ties in and out
* ------------------------------------------------------------------------------

.param rst_level   = 1
.param track_level = 1

.include csa_loop.spice
.end
