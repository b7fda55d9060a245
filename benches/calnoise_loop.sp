POMIR calnoise loop: closed-loop bandwidth of M2 from the noise source to INN

.include calnoise_block.sp

.param vtg=2.5 vdd=5.0 vddl=1.8 ca_level=1.6

* M2 held, with CA driven at the level M1 left in the calibration run, since CA is outside the M2 loop
vphi1 phi1 0 0
vphi1n phi1_n 0 {vddl}
vphi2 phi2 0 {vddl}
vphi2n phi2_n 0 0
vphi12 phi12 0 {vddl}
vphi12n phi12_n 0 0
vphi23 phi23 0 {vddl}
vphi23n phi23_n 0 0
vnoise inp_ota inp dc 0 ac 1
vca ca 0 {ca_level}

.control
op
ac dec 50 10 10meg
let gain = vdb(inn) - vdb(inn)[0]
meas ac f_closed when gain=-3.0103 fall=1
let f_closed_khz = f_closed / 1000
echo "f_closed_khz = $&f_closed_khz"
.endc
