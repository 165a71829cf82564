* Board channel: victim and two aggressor pairs, coupled RLGC ladder

* One conductor of one section, less its external inductance
* Skin effect is four R||L cells whose corners step by 4 (resistance by 2), so the series
* resistance rises close to sqrt(f) from 60 MHz to 4 GHz. Dielectric loss is two series R-C
* branches at 500 MHz and 4 GHz.
.subckt channel_leg in out
Rdc in s0 0.22
R1 s0 s1 1
L1 s0 s1 2.65n
R2 s1 s2 2
L2 s1 s2 1.33n
R3 s2 s3 4
L3 s2 s3 0.66n
R4 s3 out 8
L4 s3 out 0.33n

C0 out 0 41f
Cd1 out d1 266f
Rd1 d1 0 1.2k
Cd2 out d2 266f
Rd2 d2 0 150
.ends channel_leg

* One section of 1.2 in, all six conductors
* The ladder carries about 20 ps of each section's 204 ps of flight time (a seventeenth of a
* wavelength at 3 GHz), and the trace's lossless line carries the rest.
.subckt channel_section vp vn a1p a1n a2p a2n vpo vno a1po a1no a2po a2no
Lvp vp vp1 0.184n
Lvn vn vn1 0.184n
La1p a1p a1p1 0.184n
La1n a1n a1n1 0.184n
La2p a2p a2p1 0.184n
La2n a2n a2n1 0.184n
Xvp vp1 vpo channel_leg
Xvn vn1 vno channel_leg
Xa1p a1p1 a1po channel_leg
Xa1n a1n1 a1no channel_leg
Xa2p a2p1 a2po channel_leg
Xa2n a2n1 a2no channel_leg

* victim to aggressor coupling
* K looks large because it acts on the external inductance alone and the ladder holds only a
* tenth of the flight time. Inductive coupling dominates, as on a microstrip, and the first
* aggressor couples about 0.35 dB more than the second.
Kvp1 Lvp La1p 0.562
Kvn1 Lvn La1n 0.562
Kvp2 Lvp La2p 0.542
Kvn2 Lvn La2n 0.542
Cvp1 vpo a1po 4f
Cvn1 vno a1no 4f
Cvp2 vpo a2po 4f
Cvn2 vno a2no 4f
.ends channel_section

* Two sections, 2.4 in
.subckt channel_span vp vn a1p a1n a2p a2n vpo vno a1po a1no a2po a2no
X1 vp vn a1p a1n a2p a2n vpm vnm a1pm a1nm a2pm a2nm channel_section
X2 vpm vnm a1pm a1nm a2pm a2nm vpo vno a1po a1no a2po a2no channel_section
.ends channel_span

* Bulk delay and receive-end coupling capacitors
* Lossless 50 ohm lines carry the flight time that the ladder leaves out. They sit at the
* transmit end, where the 50 ohm source absorbs what the ladder reflects.
.subckt channel_delay_long vp vn a1p a1n a2p a2n vpo vno a1po a1no a2po a2no
Tvp vp 0 vpo 0 z0=50 td=3.74n rel=10
Tvn vn 0 vno 0 z0=50 td=3.74n rel=10
Ta1p a1p 0 a1po 0 z0=50 td=3.74n rel=10
Ta1n a1n 0 a1no 0 z0=50 td=3.74n rel=10
Ta2p a2p 0 a2po 0 z0=50 td=3.74n rel=10
Ta2n a2n 0 a2no 0 z0=50 td=3.74n rel=10
.ends channel_delay_long

.subckt channel_delay_short vp vn a1p a1n a2p a2n vpo vno a1po a1no a2po a2no
Tvp vp 0 vpo 0 z0=50 td=1.122n rel=10
Tvn vn 0 vno 0 z0=50 td=1.122n rel=10
Ta1p a1p 0 a1po 0 z0=50 td=1.122n rel=10
Ta1n a1n 0 a1no 0 z0=50 td=1.122n rel=10
Ta2p a2p 0 a2po 0 z0=50 td=1.122n rel=10
Ta2n a2n 0 a2no 0 z0=50 td=1.122n rel=10
.ends channel_delay_short

* Receive-end coupling capacitors
* The bench transmitters sit at 0.9 V and the termination at 1.1 V, so these capacitors hold
* the 0.2 V difference from the operating point on. Transmitters at 1.1 V changed neither the
* CTLE output nor the Newton iterations of a 20 ns lane run at tt.
.subckt channel_coupling vp vn a1p a1n a2p a2n vpo vno a1po a1no a2po a2no
Cvp vp vpo 100n
Cvn vn vno 100n
Ca1p a1p a1po 100n
Ca1n a1n a1no 100n
Ca2p a2p a2po 100n
Ca2n a2n a2no 100n
.ends channel_coupling

* Long trace, 24 in (20 sections)
.subckt channel_long vtxp vtxn a1txp a1txn a2txp a2txn vrxp vrxn a1rxp a1rxn a2rxp a2rxn
Xdelay vtxp vtxn a1txp a1txn a2txp a2txn v0p v0n a10p a10n a20p a20n channel_delay_long
X1 v0p v0n a10p a10n a20p a20n v1p v1n a11p a11n a21p a21n channel_span
X2 v1p v1n a11p a11n a21p a21n v2p v2n a12p a12n a22p a22n channel_span
X3 v2p v2n a12p a12n a22p a22n v3p v3n a13p a13n a23p a23n channel_span
X4 v3p v3n a13p a13n a23p a23n v4p v4n a14p a14n a24p a24n channel_span
X5 v4p v4n a14p a14n a24p a24n v5p v5n a15p a15n a25p a25n channel_span
X6 v5p v5n a15p a15n a25p a25n v6p v6n a16p a16n a26p a26n channel_span
X7 v6p v6n a16p a16n a26p a26n v7p v7n a17p a17n a27p a27n channel_span
X8 v7p v7n a17p a17n a27p a27n v8p v8n a18p a18n a28p a28n channel_span
X9 v8p v8n a18p a18n a28p a28n v9p v9n a19p a19n a29p a29n channel_span
X10 v9p v9n a19p a19n a29p a29n vep ven a1ep a1en a2ep a2en channel_span
Xcap vep ven a1ep a1en a2ep a2en vrxp vrxn a1rxp a1rxn a2rxp a2rxn channel_coupling
.ends channel_long

* Short trace, 7.2 in (6 sections)
.subckt channel_short vtxp vtxn a1txp a1txn a2txp a2txn vrxp vrxn a1rxp a1rxn a2rxp a2rxn
Xdelay vtxp vtxn a1txp a1txn a2txp a2txn v0p v0n a10p a10n a20p a20n channel_delay_short
X1 v0p v0n a10p a10n a20p a20n v1p v1n a11p a11n a21p a21n channel_span
X2 v1p v1n a11p a11n a21p a21n v2p v2n a12p a12n a22p a22n channel_span
X3 v2p v2n a12p a12n a22p a22n vep ven a1ep a1en a2ep a2en channel_span
Xcap vep ven a1ep a1en a2ep a2en vrxp vrxn a1rxp a1rxn a2rxp a2rxn channel_coupling
.ends channel_short
