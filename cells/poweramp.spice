* poweramp: one half of the H-bridge (level above pa_fb and pa_ota).
* OUT = (1 + g) REF - g V(IN), g = Rf / (Rsrc + Ri + Ron) = 60 / (5 + 9.95 + 0.05) = 4.
.subckt poweramp IN REF OUT IB1 IB2 VDD VSUP GND
X1 IN SUM OUT GND pa_fb
X2 SUM REF OUT IB1 IB2 VDD VSUP GND pa_ota
.ends poweramp
