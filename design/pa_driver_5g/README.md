# pa_driver_5g: hand sizing

A 5 GHz cascode driver stage: Q1 (common emitter, degenerated) under Q2 (common base),
biased by a degenerated npn13G2 mirror from an rppd reference, matched at the input by a
resistive shunt and shunt feedback, and at the output by an L-match made of the bench's
tank inductor and a series cap_cmim. Ports: RFIN RFOUT LC VDD VSS. The limits are those of
the specification (`signoff/pa_driver_5g.limits.toml`); the sizes are in `sizes.toml`.

Equations are those of *Radio-Frequency Integrated Circuit Design*, sections "Class A
amplifier" (load line), "Clipping model for class A" (the 1.122 V_p amplitude at the P1dB
drive) and the tank and matching relations of the power-amplifier chapters. V_T = 25.85 mV
at 27 C. Kit figures: rppd 260 ohm/sq plus 70 ohm um / w for its heads (±10 % at the res
corners); cap_cmim 1.5 fF/um2 (±10 % at the cap corners); npn13G2 emitter 0.07 x 0.90 um
(mask) per Nx, model valid to 3 mA per emitter; every npn13G2 instance draws its area with
10 % sigma in the mismatch models, whatever its Nx.

"Sim" figures below come from ngspice on the schematic netlist at the typical corner (tt),
the benches of `benches/` run by `signoff sim signoff/pa_driver_5g.toml BENCH --schematic`;
the signed figures are those of the sign-off run on the extracted netlist (`datasheet.md`).


The drive figures of step 7 come from `benches/drive_sweep.sp`, a single-tone transient
at ten drives (not a sign-off bench), as `pytest -s tests/test_drive_sweep.py` prints it at
tt, slow and fast on the schematic netlist.

```
 RFIN -||- Cin -+- b1 -----+                  VDD
                |          |                   |  (bench: L_tank 1.3 nH + 4.08 ohm)
               RB         Q1 4x(Nx=2) -- c1 -- Q2 4x(Nx=2) --- LC -+- Ct -- VSS
                |          |             base: cas                 +-||- Cout -- RFOUT
  VDD-Rref-- ref -- Qr    e1            Rcas (VDD) / Rcas2 (VSS), Cdec
           Cref   (Nx=1)   |            RF + CF: LC -> b1 (shunt feedback)
                   |      RE 4x(w=29u)
                  Rer      |
                   |      VSS
```

## Step 1: voltage limits (finding R1: VCE judged at the P1dB drive)

The collector sits at VDD through the tank inductor; the bench's series R (4.08 ohm) also
carries the DC current: LC = 1.5 - 8.3 mA x 4.08 ohm = 1.466 V at tt.

The clipping model puts the amplitude at the P1dB drive at 1.122 V_p (V_p at the clip
onset). With m_V = 0.05 V of margin for corners and mismatch:

    VCE_q2 + 1.122 V_p <= 1.5 - 0.05   and   VCE_q2 - 1.122 V_p >= 0.4 (knee floor)

The peak of Q2 and the trough of Q1 want V_E2 high, the trough of Q2 wants it low. With
Q2's base tied to VDD, V_E2 = VDD - VBE2 = 0.62 V leaves Q2 0.60 V of room up and 0.45 V
down; a divider on Q2's base, Rcas (VDD to cas) and Rcas2 (cas to VSS), brings the two
nearer while Q1 keeps 0.55 V:

    Rcas  = 260 x 1.9 / 1.006 + 70/1.0 = 561 ohm;  Rcas2 = 260 x 29.8 / 0.506 + 70/0.5 = 15.45 kohm
    V_cas = 1.5 x 15.45 / 16.01 - I_B2 (14 uA) x (561 || 15450 ohm) = 1.447 - 0.008 = 1.440 V (sim 1.440 V)
    V_E2  = V_cas - VBE2 = 1.440 - 0.879 = 0.561 V (sim c1 = 0.561 V)
    VCE_q2 = 1.466 - 0.561 = 0.905 V (sim 0.905 V)
    -> 1.122 V_p <= min(1.45 - 0.905, 0.905 - 0.40) = 0.505 V, V_p <= 0.450 V

Q1 at rest: VCE1 = V_E2 - I_q R_E = 0.561 - 0.014 = 0.547 V (sim 0.547 V). At the P1dB drive
the current peak raises e1 by I_q R_E and Q2's VBE by V_T ln 2: 0.561 - 0.018 - 0.028 =
0.515 V by hand; the drive sweep shows 0.421 V at tt and 0.412 V at fast, because at the
trough of LC Q2 nears saturation and pulls c1 down with it (second design review, case 4).
The least VCE of Q1 is therefore the drive sweep's figure, not this estimate.

## Step 2: current and load (finding R2: tank and feedback losses in the budget)

The collector sees R_load = R_match || R_p || R_F,out:

    R_p = Q omega L = 10 x 2 pi x 5 GHz x 1.3 nH = 408 ohm (the bench's L at Q = 10)
    R_F = 260 x 4.87 / 2.006 + 35 = 666 ohm, in series with CF (1.63 pF, 19.5 ohm) to b1
    R_match = 50 (1 + Q_m^2) = 55.9 ohm (step 4)
    R_load = 1 / (1/55.9 + 1/408 + 1/666) = 45.8 ohm by hand; sim 36.6 ohm (an AC current
             injected at LC; the rest is Q2's output and b1 not being a true AC ground)

Only R_load / R_match of the collector power reaches the port: 82 % by hand, 65 % in the
simulation (port voltage / collector voltage = 0.944 at 5 GHz: 0.944^2 x 36.6 / 50).

The load is chosen so that the current, not VCE, limits first: at the onset of cut-off the
collector current amplitude is I_q, so

    V_c = I_q x R_load = 8.26 mA x 36.6 ohm = 0.302 V <= V_p = 0.450 V
    P_port at the onset = 0.65 x 0.302 V x 8.26 mA / 2 = 0.81 mW = -0.9 dBm
    OP1dB, two-sided clipping model: onset + 1.0 dB = +0.1 dBm
    OP1dB, one-sided (cut-off only; second design review, case 2): the fundamental at 1 dB
          compression is 1.33 x onset, +2.5 dB: +1.6 dBm

The drive sweep gives +4.0 dBm at tt: the exponential device delivers current peaks above
2 I_q and its mean current rises with drive (9.5 to 11.3 mA), neither of which the clipping
model holds; so both hand figures are low, and the one-sided one is the nearer.

    Idd = I_q + I_ref + I_divider = 8.26 + 1.03 + 0.09 = 9.38 mA (sim 9.48 mA; the rest is
          the base currents through the reference)

## Step 3: device size

Q1 and Q2 are each four instances of Nx = 2 (8 emitters, mask area 8 x 0.063 = 0.504 um2):

    Jc = 8.26 mA / 0.504 um2 = 16.4 mA/um2 at rest, 32.8 mA/um2 at 2 I_q
    per emitter: 1.03 mA at rest, 2.07 mA at 2 I_q (model limit 3 mA)

32.8 mA/um2 lies inside the peak-fT densities the design review measured (28 mA/um2 at
VCE 0.5 V to 44 mA/um2 at 1.5 V). Qr is one instance of Nx = 1 at the same density
(1.03 mA / 0.063 um2 = 16.3 mA/um2), so its VBE matches Q1's.

## Step 4: tank and output match

L-match from 50 ohm up to R_match = 55.9 ohm: Q_m = sqrt(55.9/50 - 1) = 0.345.

    series element: X_C = Q_m x 50 = 17.3 ohm -> C = 1/(2 pi x 5 GHz x 17.3) = 1.84 pF
                    Cout = 35 x 35 um: 35^2 x 1.5 fF + 4 x 35 x 0.04 fF = 1.84 pF
    shunt element:  B = Q_m / R_match = 6.2 mS inductive at LC
    tank L 1.3 nH:  1/(omega L) = 24.5 mS inductive
    at resonance the capacitance at LC would be (24.5 - 6.2) mS / omega = 0.58 pF;
    Ct = 21.4 x 21.4 um is 0.69 pF, so LC is tuned 0.11 pF capacitive of resonance, which
    keeps S11 and S21 flat over the corners (worst flatness 0.73 dB, slow; sim)

By hand at LC: G = 17.9 (port branch) + 2.4 (L) + 1.5 (R_F) = 21.8 mS, B = +3.6 mS,
|Z| = 45 ohm; sim 36.6 ohm.

## Step 5: input match and gain

Q1: gm = I_q / V_T = 8.26 / 25.85 = 0.320 S; unbypassed degeneration R_E = 1.72 ohm (four
rppd 29 x 0.5 um in parallel: (260 x 0.5 / 29.006 + 70/29) / 4), gm R_E = 0.55 (second
design review, case 3: held near 1.5 V_T or below, here 0.55 V_T), gm_eff = 0.320 / 1.55 =
0.206 S.

Input: RB = 260 x 1.84 / 4.006 + 17.5 = 137 ohm to the ref node, held at AC ground by Cref
(30 x 30 um, 1.35 pF, 24 ohm at 5 GHz) in parallel with 1/gm of Qr (25 ohm); and
R_F / (1 + A), A the voltage gain b1 to LC. Hand: A = gm_eff x R_load = 0.206 x 36.6 = 7.5;
sim 4.66 (the model's emitter and base resistances of Q1 take the rest). With the simulated A:

    R_F / (1 + A) = 666 / 5.66 = 118 ohm;  (137 + 17) || 118 = 66.8 ohm
    sim Z_in = 64.1 - j12.0 ohm at 5 GHz
    V_b1 / V_s = |Z_in| / |Z_in + 50| = 65.2 / 114.7 = 0.568
    S21 = 2 x 0.568 x 4.66 x 0.944 = 5.00 = 14.0 dB (sim 13.90 dB)
    Cin = 70.9 x 70.9 um = 7.55 pF: |X| = 4.2 ohm at 5 GHz

After extraction b1 carries 60 fF more to VSS (mostly the Metal5 bottom plates of Cin and
CF over the substrate, which the cap_cmim model leaves out) and the wiring adds series
resistance: S21 falls 0.3 dB and the worst S11 rises about 2 dB. RF, RB, Cin, CF and Cout
were therefore set on the extracted netlist of the first layout (worst S11 -10.27 dB at
slow before, -10.73 dB after, in the sign-off run).

## Step 6: bias (finding R3: 10 % area sigma on every HBT instance)

    I_ref = (VDD - V_ref) / Rref = (1.5 - 0.898) / 541 ohm = 1.11 mA
            (Rref = 260 x 3.9 / 2.006 + 35 = 541 ohm; sim V_ref = 0.898 V)
    Rer = 260 x 0.5 / 14.506 + 70/14.5 = 13.79 ohm = 8 x R_E (8 emitters to 1)
    I_q = 8 x I_ref less Q1's base current through RB and Qr's base current: sim 8.26 mA

Degeneration: I_q R_E = 14.2 mV = 0.55 V_T on both sides of the mirror. Mismatch, per
instance 10 % sigma of area: Q1 as four instances gives 5 %, Qr as one gives 10 %; the
combined 11.2 % reaches the current through V_T / (V_T + I R_E) = 0.645:

    sigma(I_q) / I_q = 11.2 % x 0.645 = 7.2 %; at 2.5 sigma +/-18 %, I_q 6.8 to 9.7 mA
    Idd at +2.5 sigma = 9.48 + 1.49 = 10.97 mA <= 12 mA
    (sim, 40 mismatch samples: largest 10.75 mA)

Corners: I_ref follows 1/Rref (rppd +/-10 %) and VBE: sim Idd 8.40 mA (slow) to 10.70 mA
(fast). The stand-in reference is replaced inside the block by the CMOS reference in a
later issue; no figure of the stand-in is the design's.

Bias network time constants (they set the large-signal benches' settle time): b1 through
RB and the ref node, (137 + 25) ohm x (Cin + CF + C_pi, about 9.7 pF) = 1.6 ns; cas,
(561 || 15450) ohm x Cdec 3.75 pF = 2.0 ns; ref, 25 ohm x 1.35 pF = 34 ps. Settle: 5 x 2.0 ns
= 10 ns; the drive sweep settles 16 ns.

## Step 7: predictions at the P1dB drive, where the rows judge them

| figure | hand | sim (schematic) | extracted (sign-off run) | limit |
|---|---|---|---|---|
| S21 at 5 GHz | 14.0 dB (with the simulated A) | 13.90 dB tt, 12.97 dB slow | 12.67 dB slow | >= 12 dB |
| worst S11, 4.75 to 5.25 GHz | Z_in 66.8 ohm: -16.8 dB (resistive part) | -15.4 dB tt, -12.6 dB slow_capfast | -10.73 dB slow_capfast | <= -10 dB |
| I_dd, quiescent | 9.38 mA | 9.48 mA tt, 10.70 mA fast | 10.75 mA fast | <= 12 mA |
| I_dd, 40 mismatch samples | 10.97 mA at +2.5 sigma | 10.75 mA (largest) | 10.94 mA (largest) | <= 12 mA |
| OP1dB | +0.1 dBm (two-sided), +1.6 dBm (one-sided) | +4.0 dBm tt, +2.3 dBm slow, +5.5 dBm fast | p1db bench not built | >= 0 dBm |
| VCE peak at P1dB | 0.905 + 1.33 x 0.302 = 1.31 V (one-sided) | 1.27 V tt, 1.20 V slow, 1.37 V fast | p1db bench not built | <= 1.5 V |
| least VCE of Q1 at P1dB | 0.515 V | 0.421 V tt, 0.414 V slow, 0.412 V fast | p1db bench not built | >= 0.4 V (model range) |
| I_dd at P1dB | not modelled | 11.4 mA tt, 9.8 mA slow, 13.1 mA fast | p1db bench not built | <= 12 mA |

The drive-sweep figures are read at the 1 dB compression of each corner's own small-signal
gain, interpolated between its drives; they are schematic figures of a characterisation
deck, not the p1db bench's. They show one row at risk: the supply current at the P1dB
drive at the fast corner, 13.1 mA against 12 mA, because the mean current of the exponential
device rises by 2.4 mA at compression. That row waits for the p1db bench and for the CMOS
reference, whose current does not follow the rppd corner (pending rows).
