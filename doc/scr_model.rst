SCR model
=========

Each pad clamp is a diode-triggered SCR triggered on G2. Its P+ anode sits in
an N-well that is tied to VDD, so the anode junction is reverse-biased in normal
operation and adds little capacitance at the pad. When a pulse drives the pad
about 0.7 V above VDD, the anode junction injects holes into the N-well, the
vertical PNP collects them in the P-substrate, and the current through the
substrate resistance forward-biases the N+ cathode. The lateral NPN then feeds
the N-well and the pair latches. This is the G2-triggered scheme of
"Diode-Triggered SCR (DTSCR) for RF-ESD Protection of BiCMOS SiGe HBTs and CMOS
Ultra-Thin Gate Oxides" (IEDM 2003), section II.1 and Figure 2(b), with the
N-well pulled to the supply as in its section III.1 and Figure 9.

The PDK has no model for the regenerative path, so veriloga/scr.va describes it
with the two-transistor equations of "Holding-voltage drift of a
silicon-controlled rectifier with different film thicknesses in
silicon-on-insulator technology" (Journal of Semiconductors 2012), section 2,
equations (1) to (10) and Figure 3. ``make osdi`` compiles it into
build/scr.osdi.

Every value below was fixed from its source before any bench ran. No value is
tuned to pass a row, and the model has no corner dependence, so it gives the
same device at every corner except for temperature.

Each pad carries two SCRs, drawn in the clamp leaf and placed in its
schematic (xschem/xo_clampleaf.sch) as instances of the model. The
forward SCR (50 um) takes positive pulses. The reversed SCR (30 um) takes
negative ones: its cathode N+ sits at the pad in the P-substrate and its
anode P+ on VSS, in an N-well (``g2`` on the leaf's ``WELL`` pin) that a
3 kOhm rhigh holds at VSS. Two diode-connected npn13G2 from that N-well to
the pad pull the well below VSS once the pad falls under about -1.6 V, so
the SCR fires near -2.4 V. This is the G2 trigger of the reference above,
section II.1, turned round for the other polarity. Both diodes stay
reverse-biased while the pad is at or above VSS, so they add no leakage.

The trigger is needed because the model's only path from the substrate tap
to the cathode junction is the substrate resistance, 17 kOhm at 30 um. With
the N-well tied straight to VDD, the reversed SCR fires only near -70 V, and a
-1 A pulse from 50 ohm holds the pad near -51 V.

Capacitance at the pad is counted once. Each SCR's junction at the pad comes
from its model instance (the forward anode junction and the reversed cathode
junction). The kit's Magic extraction rules give area and perimeter
capacitance to poly and metal only, so the drawn anode and cathode diffusion
adds no junction of its own, and the extracted leaf adds the metal over the
drawn SCRs, the trigger chains' junctions and the rest of its wiring.

Terminals
---------

============ ================= ============== ==============
Terminal     Region            Forward SCR    Reversed SCR
============ ================= ============== ==============
``anode``    P+ anode stripe   pad            VSS
``g2``       N-well tap        VDD            leaf ``WELL``
``g1``       P-substrate tap   VSS            VSS
``cathode``  N+ cathode stripe VSS            pad
============ ================= ============== ==============

Equations
---------

Three junctions are modelled: J1 (anode to N-well), J2 (P-substrate to N-well,
the shared collector junction) and J3 (P-substrate to cathode). With the
saturation current scaled to temperature, each transistor carries a transport
current

.. math::

   I_T = \frac{I_S \left(e^{V_E/(N V_t)} - e^{V_{J2}/(N V_t)}\right)}{q_b},
   \qquad q_b = \tfrac12 + \sqrt{\tfrac14 + \frac{I_S e^{V_E/(N V_t)}}{I_{KF}}}

where V_E is V(J1) for the PNP and V(J3) for the NPN, and q_b is the
high-injection term that stands for the conductivity modulation of the N-well
and P-substrate at high current. Each emitter junction adds a base current
I_S (e^{V_E/(N V_t)} - 1) / (BF q_b), and J2 has its own diode. R_nw
(N-well, from the region under the anode to G2) and R_sub (P-substrate, from
the region under the cathode to G1) are the shunt resistances R1 and R2 of the
reference's Figure 3, and R_on is split between the anode and cathode contacts.

Note that q_b divides the base current as well. In the latched SCR each base is
flooded from the other transistor's collector, so the gain does not roll off as
it does in a stand-alone transistor, and above the knee the pair conducts like
a P-i-N diode, with the current rising as exp(V / 2 N V_t).

The reference's condition for
regeneration, equation (10), is then met once

.. math::

   \beta_p \beta_n > 1 + \frac{I_{R1}}{I}\beta_p(\beta_n+1) + \frac{I_{R2}}{I}\beta_n(\beta_p+1),

which sets the holding current through R_nw and R_sub. The holding voltage
follows from its equation (7), about V_EB + V_BE minus the forward bias of J2,
plus the drop across R_on.

Temperature enters as

.. math::

   I_S(T) = I_S \left(\frac{T}{T_0}\right)^{X_{TI}/N}
            \exp\!\left(\frac{E_g}{N V_t(T)}\left(\frac{T}{T_0}-1\right)\right),
   \qquad \beta(T) = \beta \left(\frac{T}{T_0}\right)^{X_{TB}},

with T_0 = 27 C, and each resistance as R (1 + TC1 dT + TC2 dT^2).
Depletion charge uses the usual junction law with linear extension above
FC V_J. The model leaves out avalanche breakdown (above 12 V in this process)
and transit-time charge, so its turn-on is immediate.

Geometry
--------

The instance parameters give the drawn geometry. The defaults are an SCR
60 um wide with anode and cathode stripes of 1.2 um; the clamp sets w to
50 um for the forward and 30 um for the reversed SCR.

============ ========= ========================================================
Parameter    Default   Meaning
============ ========= ========================================================
``w``        60 um     SCR width (length of the anode and cathode stripes)
``la``       1.2 um    anode stripe width
``lk``       1.2 um    cathode stripe width
``lnw``      3.0 um    N-well extent across the stripes (anode, tap, enclosures)
============ ========= ========================================================

Layout
------

layout/xo_clampleaf.tcl draws each SCR as a cell of its own, scr_forward
(w = 50 um) and scr_reverse (w = 30 um), under the pad's TopMetal2 plate.
The forward anode and the reversed cathode share the pad row, and the two
cells are mirror images across it. Every stripe is w long. Across the
stripes, from the N-well's outer edge to the substrate tap, they are drawn
as follows.

================== ============ ========== ========== ==============================
Stripe or space    Width        Forward    Reversed   Rule (SG13G2 Layout Rules)
================== ============ ========== ========== ==============================
N-well edge to tap 0.24 um                            5.1, NW.e 0.24 um
N-well tap (N+)    0.89 um      VDD        WELL
tap to anode       0.36 um                            5.5, Act.b 0.21 um, and pSD
anode (P+)         la = 1.2 um  PAD        VSS
anode to N-well    0.31 um                            5.1, NW.c 0.31 um
N-well to cathode  0.31 um                            5.1, NW.d 0.31 um
cathode (N+)       lk = 1.2 um  VSS        PAD
cathode to tap     0.36 um                            5.5, Act.b 0.21 um, and pSD
substrate tap (P+) 0.62 um      VSS        VSS
================== ============ ========== ========== ==============================

The N-well is lnw = 3.0 um across, so the tap takes what the rules leave of
it. The smallest N-well that holds a 1.2 um anode and a tap with one row of
contacts is 2.55 um, and the script stops with an error below that. The
N-well also runs 0.31 um past the stripes' ends (NW.c), so it is drawn
w + 0.62 um long, 1.2% more than the model's area at 50 um. Anode and
cathode lie 0.62 um apart, a distance the model does not take.

Magic fills each 1.2 um stripe with three rows of contacts at 0.34 um pitch,
one row more than ``crows``, so the model's contact resistance is an upper
bound. The pad and VSS stripes carry Metal1 over their full width and reach
the pad and VSS plates through towers every 10 um, staggered by 5 um. Each
tap has Metal1 only in a 0.44 um band at its outer edge, which keeps VDD
0.81 um and VSS 0.54 um from the pad's Metal1.

The kit has no SCR device, so signoff's LVS refuses the two instances in
the schematic and its Magic netlist of the leaf holds none (signoff/pending,
xo_clampleaf:lvs:xo_clampleaf). ``make pex`` runs layout/scr_sizes.py, which
reads w, la, lk and lnw of each cell from the GDS, fails if any differs from
the schematic by more than 1%, and writes the schematic's instances at the
drawn sizes to build/pex/xo_clampleaf_scr.spice. spice/xo_clamp.spice places
that subcircuit (``Xscr``) beside the extracted leaf (``Xleaf``). Note that
the leaf's schematic netlist already holds the SCRs, so a bench that
simulated it in place of the extraction would count them twice. Every
configuration simulates the leaf from its layout.

Parameters
----------

Areas are in um\ :sup:`2` of the drawn stripe and perimeters in um. At the
default geometry the anode and cathode areas are 72 um\ :sup:`2` with
122.4 um of perimeter, and the N-well is 180 um\ :sup:`2` with 126 um of
perimeter.

================ =================== ============================================================
Parameter        Value               Source
================ =================== ============================================================
``is_p``         1.66e-19 A/um2      kit pnpMPA card, IS (vertical P+/N-well/P-substrate PNP)
``nf_p``         1.015               kit pnpMPA card, NF
``bf_p``         1.10                kit pnpMPA card, BF
``ikf_p``        0.3 mA/um2          kit pnpMPA card, IKF (0.3 mA per unit area)
``xti_p``        2.54                kit pnpMPA card, XTI
``eg_p``         1.17 eV             kit pnpMPA card, EG
``xtb``          2.44                kit pnpMPA card, XTB, used for both gains
``is_n``         2.315e-19 A/um2     kit diode model dantenna, area part darea, IS (N+/P-well)
``n_n``          1.009               kit diode model dantenna, darea, N
``xti_n``        5.039               kit diode model dantenna, darea, XTI
``bf_n``         3.1                 derived, see below
``ikf_n``        0.3 mA/um2          derived, see below
``eg_d``         1.11 eV             ngspice diode default, used by every kit diode card above
``is_w``         4.052e-18 A/um2     kit diode model ddnwpsub (isolbox), dsub_mod, IS
``jsw_w``        17.26e-18 A/um      kit diode model ddnwpsub, dsubedge0_mod, JSW
``n_w``          1.01                kit diode model ddnwpsub, dsub_mod, N
``xti_w``        2.112               kit diode model ddnwpsub, dsub_mod, XTI
``cja``          0.8252 fF/um2       kit diode model dpantenna, dparea, CJ (SG13G2 Process
                                     Specification, section 2.2, CJUNCTIONP 0.85 fF/um2 agrees)
``mja``          0.3171              kit diode model dpantenna, dparea, M
``vja``          0.6628 V            kit diode model dpantenna, dparea, VJ
``cjswa``        0.03657 fF/um       kit diode model dpantenna, dpperim, CJ
``mjswa``        0.1512              kit diode model dpantenna, dpperim, M
``vjswa``        0.5241 V            kit diode model dpantenna, dpperim, VJ
``cjk``          0.9371 fF/um2       kit diode model dantenna, darea, CJ0
``mjk``          0.3036              kit diode model dantenna, darea, M
``vjk``          0.696 V             kit diode model dantenna, darea, VJ
``cjswk``        0.01821 fF/um       kit diode model dantenna, dperim, CJ
``mjswk``        0.01923             kit diode model dantenna, dperim, M
``vjswk``        0.598 V             kit diode model dantenna, dperim, VJ
``cjw``          0.07013 fF/um2      kit diode model ddnwpsub, doutcaparea, CJ
``mjw``          0.3874              kit diode model ddnwpsub, doutcaparea, MJ
``vjw``          0.3357 V            kit diode model ddnwpsub, doutcaparea, VJ
``cjsww``        0.4713 fF/um        kit diode model ddnwpsub, doutcaparea, CJSW at xd = 0
``mjsww``        0.2843              kit diode model ddnwpsub, doutcaparea, MJSW at xd = 0
``vjsww``        0.6372 V            kit diode model ddnwpsub, doutcaparea, PHP at xd = 0
``fc``           0.5                 kit diode model dpantenna, dparea, FC
``rb_pnp``       700 ohm             kit pnpMPA card, RB (rb0), standard device
``p_pnp``        6 um                kit pnpMPA card, emitter perimeter p of the standard device
``tc1_nw``       1e-3 /K             kit pnpMPA card, TRM1 (base, that is N-well, resistance)
``rho_sub``      0.5 ohm m           SG13G2 Process Specification, section 2.13, RSBLK (50 ohm cm)
``tc1_sub``      -0.01121 /K         kit pnpMPA card, TRC1 (collector, that is P-substrate, resistance)
``tc2_sub``      3.02e-5 /K2         kit pnpMPA card, TRC2
``re_area``      20 ohm um2          kit pnpMPA card, RE (emitter resistance of a unit area)
``rcont``        17 ohm              SG13G2 Process Specification, section 2.14, RCM1PSD and RCM1NSD
``cpitch``       0.34 um             SG13G2 Layout Rules, section 5.14, Cnt.a plus Cnt.b
``crows``        2                   contact rows that fit a 1.2 um stripe (Cnt.a, Cnt.b, Cnt.c)
================ =================== ============================================================

Derived values
--------------

The lateral NPN (N+ cathode, P-well base, N-well collector) has no card in the
PDK. Its gain ``bf_n`` is scaled from the published vertical PNP, whose base is
the same N-well: both have a base of about 1 um (the N-well depth under the
P+ for the PNP, and the N+ to N-well space of 0.31 um, SG13G2 Layout Rules
rule NW.d, plus the path under the 0.4 um shallow trench, SG13G2 Process
Specification section 2.16, TSTI, for the NPN), so the gain scales with the
ratio of electron to hole diffusivity in the base, about 2.8. That gives
1.10 x 2.8 = 3.1. Its high-injection knee ``ikf_n`` takes the pnpMPA value per
unit emitter area, the only published knee of a junction transistor in the
process. With ``bf_p`` x ``bf_n`` = 3.4 the pair regenerates at currents of a
few milliamperes. Note that ``bf_n`` is the least certain value of the model.
If the drawn clamp is measured, it should be replaced first.

The N-well resistance is scaled from the pnpMPA base resistance,
RB = 700 ohm, for its standard device, whose emitter has a perimeter of 6 um.
The anode of the SCR faces its G2 tap along its width, so
R_nw = ``rb_pnp`` x ``p_pnp`` / w = 700 ohm x 6 um / 60 um = 70 ohm.

The substrate resistance takes the substrate resistivity, 50 ohm cm
(SG13G2 Process Specification, section 2.13, RSBLK), over a path as deep as it
is long, R_sub = ``rho_sub`` / w = 8.3 kohm at 60 um. The P-well implant lowers the real
value, so this is an upper bound. A high R_sub lowers the trigger current but
does not hold the SCR on after a pulse, because the pad cannot lift the anode
above VDD once the source is gone.

The on-resistance is the sum of an emitter resistance and a contact array at
each end, R_on = 2 (re_area / (w la) + rcont / n_contacts). At the default
geometry, 2 (20 / 72 + 17 / 352) = 0.65 ohm. The conductivity-modulated silicon
between the stripes is in q_b, not in R_on.

Outputs
-------

Two operating-point values can be saved in a transient, for example
``.save @n.xdut.xclamp_xin.xscr.nscr[iclamp]``, so a testbench can read the clamp
current without an ammeter inside the macro.

============ ==================================================
Output       Meaning
============ ==================================================
``iclamp``   current drawn from the anode and g2 together, in A
``ianode``   current into the anode, in A
============ ==================================================

Checks
------

The figures below come from DC current sweeps of the compiled model alone, at
the default geometry with g2 at 1.2 V, run by hand with ngspice after the
values above were fixed. The holding point is the lowest anode voltage between
1 mA and 1 A.

=============================== ========= ========= ========= =====================================
Figure                          0 C       27 C      100 C     Target
=============================== ========= ========= ========= =====================================
Anode voltage at 1 uA           1.89 V    1.84 V    1.70 V    about VDD + 0.7 V
Trigger (highest voltage)       2.03 V    1.99 V    1.90 V
Trigger current                 0.59 mA   0.35 mA   0.35 mA
Holding voltage                 1.20 V    1.15 V    1.05 V    1 to 1.6 V (the 2012 paper, Table 1)
Holding current                 32.5 mA     19 mA     9 mA
Anode voltage at 0.5 A          1.63 V    1.62 V    1.62 V
On-resistance, 0.5 A to 1 A     0.74 ohm  0.75 ohm  0.78 ohm  at or below 1.5 ohm
=============================== ========= ========= ========= =====================================

At a 0.6 V pad bias with g2 at 1.2 V the anode junction adds 52.4 fF (AC
analysis at 25 MHz, model alone), which matches the hand sum of the dpantenna
area and perimeter terms. After a 1 A, 100 ns current pulse into 15.5 pF, the
model turns off and its current falls to nanoamperes within 50 ns, because
nothing holds the pad above VDD.

Note that the holding voltage lies below the highest supply of 1.32 V at 27 C
and above. An SCR that has fired while a stiff source holds its pad at VDD
therefore stays latched. Neither pad has such a source (XOUT is driven by a
current-source load of at most about 1 mA, and XIN only through the feedback
resistor), which is why the esd testbench checks the clamp current after the
pulse.
