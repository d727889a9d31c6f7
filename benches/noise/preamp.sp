kokil_core node capacitances and preamp noise with the reset open, extracted core on its real bias

* benches/noise.py places the corner header and the cells after the title line.

* ngspice refuses .noise under KLU, so the Sparse solver is chosen here and the command
* checks the log for it.
.option sparse

* PARAMETERS
.param vpre = 0.95

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* BIAS
xbias vbn vdd 0 kokil_bias
cwvbn vbn 0 15f

* PRECHARGE LEVELS
* Both nodes sit at the same level, as at the decision that flags a hit.
vpre_src vpre_in 0 {vpre}
vpref_src vpref_in 0 {vpre}
rpre vpre_in vpre 2k
rpref vpref_in vpref 2k

* RESET AND CLOCK
* rst_n high opens both switches. clk stays low, so the latch is in reset and its input
* pair loads the preamp as it does until the decision.
vrst rst_src 0 {vdd}
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
vclk clk_src 0 0
xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* TRIM
* code 32, where the search starts
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
* th high, as after the search
vth th 0 {vdd}

* TEST CURRENTS
* One AC ampere at a time reads the admittance of a node. iacelec is also the input
* source that .noise needs, which leaves the output noise unchanged.
iacelec 0 elec dc 0 ac 1
iaceref 0 eref dc 0 ac 0

* The preamp outputs are inner nets of the core. A top-level node with the expanded
* name, xcore.outp, is that net, so the output resistance can be read from here.
iacout 0 xcore.outp dc 0 ac 0

* CORE
* The column's clocks bus is held at vss.
xcore elec eref vpre vpref rst_n clk t0 t1 t2 t3 t4 t5 th hit vbn vdd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 kokil_core

.control
set sqrnoise

* OPERATING POINT
* The floating nodes settle on the leakage of their open switches, so they must sit
* at the precharge level.
op
let elec_v = v(elec)
let eref_v = v(eref)
let vpre_v = v(vpre)
let outp_v = v(xcore.outp)
let outn_v = v(xcore.outn)
echo "result elec_v = $&elec_v"
echo "result eref_v = $&eref_v"
echo "result vpre_v = $&vpre_v"
echo "result outp_v = $&outp_v"
echo "result outn_v = $&outn_v"

* OUTPUT NOISE
* 100 Hz is about one over twice the longest frame, and 100 MHz lies far above the
* 1.35 MHz output pole. The contributions of every device go to a file for the command.
noise v(xcore.outp, xcore.outn) iacelec dec 20 100 100meg 1
setplot noise2
print all > preamp_contributions.txt
let preamp_out_v2 = onoise_total
echo "result preamp_out_v2 = $&preamp_out_v2"

* The alter lines below must follow the noise run. A noise run after an altered AC
* source ended ngspice with an internal error.

* ELEC ADMITTANCE AND GAIN
ac lin 1 10k 10k
let omega = 2 * pi * real(frequency)
let c_elec = real(imag(1 / v(elec))) / omega
let gain = mag((v(xcore.outp) - v(xcore.outn)) / (v(elec) - v(eref)))
echo "result c_elec = $&c_elec"
echo "result gain = $&gain"

* EREF ADMITTANCE
alter iacelec acmag = 0
alter iaceref acmag = 1
ac lin 1 10k 10k
let omega = 2 * pi * real(frequency)
let c_eref = real(imag(1 / v(eref))) / omega
echo "result c_eref = $&c_eref"

* OUTPUT RESISTANCE
alter iaceref acmag = 0
alter iacout acmag = 1
ac lin 1 10k 10k
let rout = real(v(xcore.outp))
echo "result rout = $&rout"
.endc

.end
