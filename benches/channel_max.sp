Tapvane channel: start-up calibration with +15.5 mV planted, near the top of the trim range
.param offset=15.5m
.include $ROOT/benches/channel.inc
.end
