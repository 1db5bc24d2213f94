Title line
.control
save v(clk) v(sdo)
tran 20n 59.5u 0 200n
wrdata wave.txt v(clk) v(sdo)
wrdata wave.txt v(clk) v(sdo)
.endc
.end
