* one channel of ip/doupatch.spice on the board of the channel benches

.include $ROOT/ip/doupatch.spice

xdut vdd 0 in vcl vref rng out doupatch

.include $ROOT/benches/board.spice
