* final fractions and the trace of the startup, zero_state and ip_startup benches
.control
let i_out1 = i(vload1)
let i_out2 = i(vload2)
let i_out3 = i(vload3)
let i_out4 = i(vload4)
meas tran final1 find i_out1 at=144.9u
meas tran final2 find i_out2 at=144.9u
meas tran final3 find i_out3 at=144.9u
meas tran final4 find i_out4 at=144.9u
let fraction = final1 / nominal
echo "final_fraction = $&fraction"
let fraction = final2 / nominal
echo "final_fraction = $&fraction"
let fraction = final3 / nominal
echo "final_fraction = $&fraction"
let fraction = final4 / nominal
echo "final_fraction = $&fraction"
set wr_singlescale
set wr_vecnames
wrdata startup.txt i_out1 i_out2 i_out3 i_out4
.endc
