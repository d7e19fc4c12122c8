* filler, no devices
.subckt fill
.ends
