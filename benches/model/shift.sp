POMIR model: level-shift currents, their resistors, hold leakage and noise

* Supplies and bias
vvdh vdh 0 {vdd}
iibias ibias 0 10u
ribias ibias 0 10meg
* The OTA's reference diode, which sets the sinks' cascode bias
xref1 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 ibias ibias vdh vdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvref1 vref1 0 {0.9 + vtg}

* Hold switches open from VDDL-level controls, shifters enabled
vsa sa 0 0
vsan sa_n 0 {vddl}
vsb sb 0 0
vsbn sb_n 0 {vddl}
vok ok 0 {vdd}
vokn ok_n 0 0

* Resistor tops at the references through ammeters, and both inputs held at VREF3
vra_top vref1 ra_top 0
vrb_ref rb_ref 0 0.9
vrb_top rb_ref rb_top 0
vinp inp 0 0.7 ac 1
vinn rb_bot 0 0.7 ac 1

* Hold nodes forced, the OTA output at the drive level
vca ca 0 1.2 ac 1
vcb vdh cb 1.1 ac 1
vout out 0 {vdd - 1.4}

* Level H active, level L's switches open and its hold nodes at their working levels
vvref4 vref4 0 1.9
vlev lev 0 {vddl}
vlevn lev_n 0 0
vca_l ca_l 0 1.2
vcb_l vdh cb_l 1.1

xshift vref1 vref4 ra_top inp rb_top rb_bot out ca cb ca_l cb_l sa sa_n sb sb_n sa sa_n sb sb_n lev lev_n
+ ibias ok ok_n vdh 0 pomir_shift

* Current noise into the held inputs, as voltages of 1 V/A
hinp noise_inp 0 vinp 1
hinn noise_inn 0 vinn 1

.option gmin=1e-15

.control
* Measure both resistors and the leakage of both hold nodes
op
let ra = (v(ra_top) - v(inp)) / i(vra_top)
let rb = (v(rb_top) - v(rb_bot)) / i(vrb_top)
let leak_a = -i(vca)
let leak_b = i(vcb)
echo "ra_ohm = $&ra"
echo "rb_ohm = $&rb"
echo "leak_a_a = $&leak_a"
echo "leak_b_a = $&leak_b"

* Take each hold capacitance from its charging current at 1 kHz
ac lin 1 1k 1k
let c_a = abs(imag(i(vca))) / (2 * pi * 1k)
let c_b = abs(imag(i(vcb))) / (2 * pi * 1k)
echo "c_a_f = $&c_a"
echo "c_b_f = $&c_b"

* Sweep the held gates, recording the current each input needs from its source
dc vca 0.6 2.4 0.005
let current = i(vinp)
let gate = v(ca)
wrdata shift_ia.txt gate current
dc vcb 0.5 2.5 0.005
let current = i(vinn)
let gate = v(vdh) - v(cb)
wrdata shift_ib.txt gate current

* Noise current into each input
noise v(noise_inp) vinp dec 20 1 1meg
setplot previous
wrdata shift_noise_inp.txt onoise_spectrum
noise v(noise_inn) vinn dec 20 1 1meg
setplot previous
wrdata shift_noise_inn.txt onoise_spectrum
.endc

.end
