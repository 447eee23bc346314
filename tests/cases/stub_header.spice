* ------------------------------------------------------------------------------
* stub_header.spice
* Corner header for the trim stub tests
* ------------------------------------------------------------------------------

.temp 27
