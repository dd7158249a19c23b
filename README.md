# Rebrail

Rebrail is a single-supply class-G speaker-driver channel for the audio path of a
SKY130 mobile baseband chip. One H-bridge drives an 8 ohm speaker from positive rails
only; a hard-limit expand-and-compress processor lets each half swing against a
0.2 V floor, so the amplifier rail VSUP can stay at 1.4 V for quiet audio and is
requested up to VDD (3.0 to 3.6 V) for loud passages. It follows the published
0.18 um design "A speaker driver for a single phase supply class G & I" (Journal of
Semiconductors 32(3), 2011), redrawn for SKY130's 5 V devices (g5v0d10v5 MOS,
res_high_po, cap_mim_m3_1), with a SystemVerilog controller that sets attack and
decay from pins.

## Block diagram

```
 INP -||-+                      processor (VDD)                      power amplifiers
 INN -||-+-> preamp --v1p/v1n--> divider --v2p/v2n--+                 (VDD / VSUP)
  0.5uF   20k/20k      |   \                         +--> mux3_p --v3p--> amp P --> OUTP
          0 dB, FD     |    +-> clamp pair -- vocm --+--> mux3_n --v3n--> amp N --> OUTN
          CMFB to VCM  +--> comparator x2 <-- VTH     (v2, v1 via Rs, vocm) ^  ^     | 8 ohm
 VCM ------+--> ladder --+-- VTH, VREF_LIN, VREF_EXP --> mux2 --REF--------+--+ OUTN-+
                              | CMP_P, CMP_N (DVDD)       ^ select lines (DVDD)
                              v                           |
                     controller (SystemVerilog, DVDD) ----+--> REQ_HI --> rail source --> VSUP
                     CLK RST_N ATTACK[1:0] DECAY[1:0]
 bias (constant-gm, start-up, VDD) --> 10 uA sinks to every block
```

Linear mode: OUTP = 0.7 + 2u, OUTN = 0.7 - 2u, u = (V(INP) - V(INN))/2. Above the
250 mV threshold one half doubles its gain about 0.2 V (OUTP = 0.2 + 4u) while the
other clamps at 0.2 V, and REQ_HI asks for the high rail. The differential output is
2 (V(INP) - V(INN)) in every mode.

## Results

RESULTS_TABLE

## Set-up and use

Tools the project needs, on this kind of machine: ngspice 45 with XSPICE d_cosim and
Icarus Verilog 13 (`ivlng`), the SKY130A kit under `$PDK_ROOT`, Python 3 with pip, GNU
make, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on
the pending list, `signoff/pending`, which CI prints.

Two commands do all set-up on a fresh machine and run the work:

    make setup demo     # the main job: the channel at 10 mW and 80 mW at tt
    make setup test     # the tests: the controller's own test and the whole signoff run

`make demo` runs the benches `thd10` and `thd80` at tt, prints THD, the output DC of
each mode and the expanded-to-linear gain ratio, and writes
`build/demo/waveforms.png`. `make test` is what `.ci/run` calls.

While designing, one bench at one corner:

    signoff sim signoff/rebrail.toml thd10 --corner tt

## Layout of the repository

- `cells/` one block a file (SPICE subcircuits, ports in the architecture's order);
  `processor.spice`, `poweramp.spice` and `channel.spice` are the levels above, which
  the benches include.
- `rtl/` the controller and its own Icarus test; `benches/` the decks and their
  Python post scripts, `benches/lib/` the shared bench parts (rail source, input
  network, controller in d_cosim, test bed), `benches/blocks/` block benches.
- `signoff/` the configuration, the locked limits' copy and `pending`.
- `docs/` the review table (`review.md`), the design failures (`failures.md`) and plots.
