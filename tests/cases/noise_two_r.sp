* Two resistors fed by a current source, for the noise post-processor's tests (own case)
* Input-referred current noise of each resistor is sqrt(4kT/R): 4.071 pA/rtHz at
* 1 kOhm and 2.035 pA/rtHz at 4 kOhm (27 C).
.param ra=1k rb=4k
IIN 0 n dc 0 ac 1
R1 n 0 {ra}
R2 n 0 {rb}
.control
op
noise v(n) iin dec 20 1meg 20meg 1
setplot noise1
set filetype=ascii
write $outfile all
.endc
.end
