sloop-front noise at 0.9 GHz, noiseless 50 Ohm terminations
.include ip/sloop_core.sp
.include ip/sloop_front.sp
.option num_threads=1

vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
rs src p1 50 noisy=0
cb1 p1 rfin 3.3n
cb2 rfout p2 3.3n
rl p2 0 50 noisy=0

vhi hi 0 {vdd}
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 hi 1k
rclk clk 0 1k
ccmp cmp 0 5f

xdut rfin rfout d0 d1 d2 d3 d4 d5 clk cmp 0 0 vdd 0 sloop_front
.nodeset v(rfin)=0.8 v(rfout)=0.8 v(xdut.z)=0.8 v(xdut.xcore.y)=0.8 v(xdut.rep)=0.8

.control
noise v(p2) vs lin 1 0.9e9 0.9e9 1
let input_noise = inoise_spectrum^2
echo "input_noise_v2 $&input_noise" > noise.txt
print all > contributions.txt

* NF AGAINST FREQUENCY, for the datasheet's curves
noise v(p2) vs dec 20 100meg 3g
* A swept noise analysis leaves its integrated plot current, so the spectrum is one plot back.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt inoise_spectrum
.endc
.end
