LOUPE csa_loop: phase margin of the charge amplifier
* ------------------------------------------------------------------------------
* csa_loop.sp
* Loop gain of the CSA in normal operation
* ------------------------------------------------------------------------------

.param rst_level   = 0
.param track_level = 0

.include csa_loop.spice
.end
