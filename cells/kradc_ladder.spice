* kradc threshold ladder
.subckt kradc_ladder VREFP VREFN VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* sixteen equal segments of about 25 ohm, so the mid tap is near 100 ohm and the string draws
* about 1 mA from the references
XR1 VREFN T1 VSS rppd w=16u l=1.3u b=0
XR2 T1 T2 VSS rppd w=16u l=1.3u b=0
XR3 T2 T3 VSS rppd w=16u l=1.3u b=0
XR4 T3 T4 VSS rppd w=16u l=1.3u b=0
XR5 T4 T5 VSS rppd w=16u l=1.3u b=0
XR6 T5 T6 VSS rppd w=16u l=1.3u b=0
XR7 T6 T7 VSS rppd w=16u l=1.3u b=0
XR8 T7 T8 VSS rppd w=16u l=1.3u b=0
XR9 T8 T9 VSS rppd w=16u l=1.3u b=0
XR10 T9 T10 VSS rppd w=16u l=1.3u b=0
XR11 T10 T11 VSS rppd w=16u l=1.3u b=0
XR12 T11 T12 VSS rppd w=16u l=1.3u b=0
XR13 T12 T13 VSS rppd w=16u l=1.3u b=0
XR14 T13 T14 VSS rppd w=16u l=1.3u b=0
XR15 T14 T15 VSS rppd w=16u l=1.3u b=0
XR16 T15 VREFP VSS rppd w=16u l=1.3u b=0

* decoupling on the comparator taps, 1 pF each
* More would slow the string's slowest mode, and the reset kick would still be on the taps at the
* next sampling edge (design note "Ladder kickback").
XC2 T2 VSS cap_cmim w=25.8u l=25.8u
XC3 T3 VSS cap_cmim w=25.8u l=25.8u
XC4 T4 VSS cap_cmim w=25.8u l=25.8u
XC5 T5 VSS cap_cmim w=25.8u l=25.8u
XC6 T6 VSS cap_cmim w=25.8u l=25.8u
XC7 T7 VSS cap_cmim w=25.8u l=25.8u
XC8 T8 VSS cap_cmim w=25.8u l=25.8u
XC9 T9 VSS cap_cmim w=25.8u l=25.8u
XC10 T10 VSS cap_cmim w=25.8u l=25.8u
XC11 T11 VSS cap_cmim w=25.8u l=25.8u
XC12 T12 VSS cap_cmim w=25.8u l=25.8u
XC13 T13 VSS cap_cmim w=25.8u l=25.8u
XC14 T14 VSS cap_cmim w=25.8u l=25.8u
.ends
