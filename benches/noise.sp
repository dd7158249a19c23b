noise: SNR referred to 1 Vrms output, from .noise over 20 Hz to 20 kHz (row snr)
* Specification section 2: .noise of V(OUTP)-V(OUTN), linear mode, low rail, no input,
* integrated 20 Hz to 20 kHz unweighted; SNR = 20 log10(1 V / noise). Sparse solver
* (KLU breaks .noise). Linear mode is held by the select lines at 0 V; the rail
* request does not move, so VSUP is the low rail itself.
* R7: the kit gives a fully-on nfet_g5v0d10v5 negative or NaN channel noise. In linear
* mode three transmission gates are on: mux3_p's and mux3_n's linear gates and mux2's
* VREF_LIN gate, each an NMOS and a PMOS, with the PMOS's well switch. This bench names
* them, writes their gds at the operating point, and the transfer from a 1 A current
* injected from drain to source of each gate to V(OUTP)-V(OUTN) (an .ac run here, one
* gate at a time); benches/noise.py replaces their channel noise by
* 4kT gds |Z|^2 integrated over the band, prints the raw and corrected totals, and
* stops on a negative or NaN term of any other device.
* This deck is the template of a command bench (benches/noise_cmd.py): the drawn processor
* is extracted flat, one device a finger, with its own device names, so the script finds
* the on gates' fingers in the netlist it simulates ($SIGNOFF_NETLIST) by their terminal
* nets, writes their gds reads at @SWITCHES@ and the mux outputs' node names at @OUTS_P@
* and @OUTS_N@, and runs ngspice on the result.
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/nodeset_ch.sp
.options sparse
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vcm vcm 0 {vcm}
Vsup vsup 0 {vlow}
* the input: a balanced source at the pins' DC, VCM Rb / (Rb + Rf), holds the pins at AC
* ground directly. The specification's 0.5 uF coupling capacitors are left out of this
* bench: at the slow corner ngspice's Newton iteration does not converge on the whole
* channel (signoff's compatibility mode), and its transient fallback leaves 0.5 uF
* capacitors charged at random, far from the linear state (docs/failures.md). Without
* them the pins see zero source impedance instead of 1/(2 pi f 0.5 uF): the preamp's
* noise gain and its input resistors' noise are then the largest they can be, so the
* figure is an upper bound on the noise (the two differ below a few hundred Hz only).
.param vpin = {vcm*62.5/82.5}
Vin inp 0 DC {vpin} AC 1
Bsn inn 0 V = {2*vpin} - v(inp)
Xch inp inn vcm outp outn cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ vdd vsup dvdd 0 channel
* linear mode
Vsel1 selp_exp 0 0
Vsel2 selp_clamp 0 0
Vsel3 seln_exp 0 0
Vsel4 seln_clamp 0 0
Vsel5 cm_sel 0 0
Rload outp outn 8
* drain-to-source injections across the three on gates (AC 0 until used)
Ijp xch.xproc.v2n @OUTS_P@ DC 0 AC 0
Ijn xch.xproc.v2p @OUTS_N@ DC 0 AC 0
Ijr xch.xproc.vref_lin xch.ref DC 0 AC 0
.control
set num_threads=1
set sqrnoise
* if Newton, gmin and source stepping all fail, ngspice falls back to a transient
* operating point: let it run 200 us, long enough for the bias and the preamp to start
* (its default 10 us is not); op.txt below checks that the result is the linear state
optran 1 1 1 0.2u 200u 0
op
* the operating point must be the linear one: noise.py checks the outputs' levels
let opp = v(outp)
let opn = v(outn)
echo "$&opp $&opn" > op.txt
* the on devices of each gate (every finger of the drawn switches) and their gds at the
* operating point: written here by benches/noise_cmd.py from the netlist it simulates
* @SWITCHES@
* transfer of a 1 A drain-to-source current in each gate to V(OUTP)-V(OUTN)
alter vin ac=0
alter ijp ac=1
ac dec 20 20 20k
let z = mag(v(outp) - v(outn))
wrdata zp.dat z
alter ijp ac=0
alter ijn ac=1
ac dec 20 20 20k
let z = mag(v(outp) - v(outn))
wrdata zn.dat z
alter ijn ac=0
alter ijr ac=1
ac dec 20 20 20k
let z = mag(v(outp) - v(outn))
wrdata zr.dat z
alter ijr ac=0
alter vin ac=1
* the gain, for the input-referred figure
ac dec 20 20 20k
let gmid = mag(v(outp) - v(outn))
wrdata gain.dat gmid
noise v(outp,outn) vin dec 20 20 20k 1
print all > noise2.txt
.endc
.end
