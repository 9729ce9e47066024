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

```
 RFIN -||- Cin -+- b1 -----+                  VDD
                |          |                   |  (bench: L_tank 2.7 nH + 8.48 ohm)
               RB         Q1 4x(Nx=2) -- c1 -- Q2 4x(Nx=2) --- LC -+- Ct -- VSS
                |          |             base: cas                 +-||- Cout -- RFOUT
  VDD-Rref-- ref -- Qr    e1            Rcas (VDD) / Rcas2 (VSS), Cdec
           Cref   (Nx=1)   |            RF + CF: LC -> b1 (shunt feedback)
                   |      RE 4x(w=13u)
                  Rer      |
                   |      VSS
```

## Step 1: voltage limits (finding R1: VCE judged at the P1dB drive)

The collector sits at VDD through the tank inductor. The bench's series R (8.48 ohm) also
carries the DC current: LC = 1.5 - 8.4 mA x 8.48 ohm = 1.429 V at tt.

The clipping model puts the amplitude at the P1dB drive at 1.122 V_p (V_p at the clip
onset). With m_V = 0.05 V of margin for corners and mismatch (sim: c1 moves from 0.489 V
slow to 0.512 V fast, LC by 10 mV with the current):

    VCE_q2 + 1.122 V_p <= 1.5 - 0.05  and  VCE_q2 - 1.122 V_p >= 0.4 (knee floor)
    -> VCE_q2 = (1.45 + 0.40) / 2 = 0.925 V,  1.122 V_p <= 0.525 V,  V_p <= 0.468 V

With Q2's base tied to VDD, V_E2 = VDD - VBE2 = 0.62 V gives VCE_q2 = 0.81 V and leaves only
0.41 V of swing to the knee; so Q2's base is set by a divider, Rcas (561 ohm, VDD to cas)
and Rcas2 (6.92 kohm, cas to VSS), 0.18 mA:

    V_cas = 1.5 x 6.92 / (6.92 + 0.561) - I_B2 x 0.52 kohm = 1.388 - 0.007 = 1.381 V (sim 1.380 V)
    V_E2 = V_cas - VBE2 = 1.380 - 0.879 = 0.501 V (sim c1 = 0.501 V)
    VCE_q2 = 1.429 - 0.501 = 0.928 V (sim 0.928 V)

Q1: VCE1 = V_E2 - I_q R_E = 0.501 - 0.032 = 0.469 V >= 0.4 V at rest (sim 0.469 V). At the
peak current 2 I_q of the P1dB drive, R_E drops 0.064 V and Q2's VBE rises by V_T ln 2 =
0.018 V: VCE1 = 0.501 - 0.018 - 0.064 = 0.419 V, just above 0.4 V; the p1db bench is to
report the least VCE of every HBT there (not built yet).

## Step 2: current and load (finding R2: tank and feedback losses in the budget)

The collector sees R_load = R_match || R_p || R_F,out:

    R_p = Q omega L = 10 x 2 pi x 5 GHz x 2.7 nH = 848 ohm (the bench's L at Q = 10)
    R_F = 260 x 9.9 / 2.006 + 35 = 1.32 kohm, seen from LC as about R_F (b1 is near AC ground
          through RB and Cref)
    R_match = 100 ohm (step 4)
    R_load = 1 / (1/100 + 1/848 + 1/1320) = 84 ohm (sim: 73.5 ohm, from an AC current
             injected at LC; the rest is Q2's output and the C_F path)

Only R_load / R_match of the collector power reaches the port: 84 % by hand, 72 % in the
simulation (port voltage / collector voltage = 0.698 at 5 GHz, (0.698)^2 x 73.5 / 50).
For OP1dB >= 0 dBm with 1 dB of margin at the P1dB amplitude 1.122 V_p = 0.52 V:

    P_port = (0.698 x 0.52 V)^2 / (2 x 50 ohm) = 1.32 mW = +1.2 dBm
    collector current amplitude = 0.52 V / 73.5 ohm = 7.1 mA <= I_q = 8.35 mA (class A)

so I_q = 8.35 mA in Q1 and Q2, and Idd = 8.35 + 1.11 (reference) + 0.18 (divider)
= 9.64 mA (sim 9.64 mA).

## Step 3: device size

Q1 and Q2 are each four instances of Nx = 2 (8 emitters, mask area 8 x 0.063 = 0.504 um2):

    Jc = 8.35 mA / 0.504 um2 = 16.6 mA/um2 at rest, 33 mA/um2 at the peak 2 I_q
    per emitter: 1.04 mA at rest, 2.09 mA at the peak (model limit 3 mA)

33 mA/um2 lies inside the peak-fT densities the design review measured (28 mA/um2 at
VCE 0.5 V to 44 mA/um2 at 1.5 V). Qr is one instance of Nx = 1 at the same density
(1.11 mA / 0.063 um2 = 17.6 mA/um2), so its VBE matches Q1's.

## Step 4: tank and output match

L-match from 50 ohm up to R_match = 100 ohm: Q_m = sqrt(100/50 - 1) = 1.

    series element: X_C = Q_m x 50 = 50 ohm -> C = 1/(2 pi x 5 GHz x 50) = 0.64 pF
                    Cout = 20.3 x 20.3 um: 20.3^2 x 1.5 fF + 4 x 20.3 x 0.04 fF = 0.62 pF
    shunt element:  B = Q_m / R_match = 10 mS inductive at LC
    tank L:         1/(omega L) = 1/(2 pi x 5 GHz x 2.7 nH) = 11.8 mS inductive
    capacitance at LC: (11.8 - 10) mS / omega = 57 fF, made of Q2's C_cs and C_bc, the
                    wiring and Ct (5.3 x 5.3 um, 43 fF)

The loaded Q at LC is R_load / (omega L) = 73.5 / 84.8 = 0.9, so a 10 % cap corner moves
S21 by tenths of a dB (sim: flatness 0.35 dB over 4 to 6 GHz at tt).

## Step 5: input match and gain

Q1: gm = I_q / V_T = 8.35 / 25.85 = 0.323 S; unbypassed degeneration R_E = 3.85 ohm (four
rppd 13 x 0.5 um in parallel: (260 x 0.5 / 13.006 + 70/13) / 4), gm R_E = 1.24, so
gm_eff = 0.323 / 2.24 = 0.144 S.

Input resistance: RB = 260 x 0.9 / 4.006 + 17.5 = 75.9 ohm to the ref node, held at AC
ground by Cref (30 x 30 um, 1.35 pF, 24 ohm at 5 GHz) in parallel with 1/gm of Qr (23 ohm);
R_F / (1 + A) with A the voltage gain b1 to LC. Hand: A = gm_eff x R_load = 0.144 x 73.5 =
10.6; sim: 7.3 (Q1's base resistance and C_pi take the rest). With A = 7.3:

    R_F / (1 + A) = 1320 / 8.3 = 159 ohm;  76 + 12 = 88 ohm (RB and the ref node) in parallel
    -> 56.7 ohm; sim Z_in = 52.3 - j20.3 ohm at 5 GHz (the capacitive part is C_pi over
       1 + gm R_E and Cin's 0.6 ohm)
    V_b1 / V_s = |Z_in| / |Z_in + 50| = 56.1 / 104.3 = 0.538 (with the simulated Z_in)
    S21 = 2 x (V_b1 / V_s) x A x 0.698 = 2 x 0.538 x 7.3 x 0.698 = 5.48 = 14.8 dB (sim 14.47 dB)
    Cin = 58 x 58 um = 5.05 pF: |X| = 0.63 ohm at 5 GHz (< 5 ohm)

## Step 6: bias (finding R3: 10 % area sigma on every HBT instance)

    I_ref = (VDD - V_ref) / Rref = (1.5 - 0.916) / 527.5 ohm = 1.107 mA
            (Rref = 260 x 3.8 / 2.006 + 35 = 527.5 ohm; V_ref = VBE_r + I_ref Rer)
    Rer = 260 x 0.5 / 6.506 + 70/6.5 = 30.75 ohm = 8 x R_E (8 emitters to 1)
    I_q = 8 x I_ref less Q1's base current through RB: sim 8.35 mA

Degeneration: I_q R_E = 32 mV = 1.24 V_T on both sides of the mirror. Mismatch, per
instance 10 % sigma of area: Q1 as four instances gives 5 %, Qr as one gives 10 %; the
combined 11.2 % reaches the current through V_T / (V_T + I R_E) = 0.45:

    sigma(I_q) / I_q = 11.2 % x 0.45 = 5.0 %; at 2.5 sigma: +/-12.5 %, I_q 7.3 to 9.4 mA
    Idd at +2.5 sigma = 9.64 + 1.05 = 10.7 mA <= 12 mA
    (sim, 40 mismatch samples: sigma 0.54 mA = 5.6 %, largest 10.67 mA)

Corners: I_ref follows 1/Rref (rppd +/-10 %) and VBE: sim Idd 8.6 mA (slow) to 10.8 mA (fast).
The stand-in reference is replaced inside the block by the CMOS reference in a later issue;
no figure of the stand-in is the design's.

Bias network time constants (they set the large-signal benches' settle time): b1 through
RB and the ref node, (76 + 23) ohm x (Cin + CF + C_pi, about 6.4 pF) = 0.63 ns; cas,
(561 || 6920) ohm x Cdec 3.75 pF = 1.9 ns; ref, 23 ohm x 1.35 pF = 31 ps. Settle: 5 x 1.9 ns
= 10 ns.

## Step 7: predictions at the P1dB drive, where the rows judge them

| figure | hand | sim (schematic, tt) | limit |
|---|---|---|---|
| S21 at 5 GHz | 14.8 dB (with the simulated A) | 14.47 dB | >= 12 dB |
| worst S11, 4.75 to 5.25 GHz | Z_in 56.7 ohm: -24 dB (resistive part only) | -13.7 dB | <= -10 dB |
| I_dd, quiescent | 9.64 mA | 9.64 mA | <= 12 mA |
| I_dd at +2.5 sigma of mismatch | 10.7 mA | 10.67 mA (largest of 40) | <= 12 mA |
| OP1dB | +1.2 dBm | p1db bench not built | >= 0 dBm |
| VCE peak at P1dB | 0.928 + 0.525 = 1.45 V | p1db bench not built | <= 1.5 V |

The hand S11 leaves out the input's capacitive part (-j20 ohm), which the sizing tool's
input model is to carry; the simulated S11 is the one that counts. OP1dB and VCE peak have
1.2 dB and 0.05 V of margin by hand; both wait for the p1db bench, and the one-sided
clipping case of the second design review (the knee, not a current limit, clips first)
may move them.
