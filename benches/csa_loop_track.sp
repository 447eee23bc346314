LOUPE csa_loop_track: phase margin while the reference tracks
* ------------------------------------------------------------------------------
* csa_loop_track.sp
* Loop gain of the CSA while ref follows out
* ------------------------------------------------------------------------------

.param rst_level   = 0
.param track_level = 1

.include csa_loop.spice
.end
