* kradc threshold ladder
.subckt kradc_ladder VREFP VREFN VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* sixteen equal segments of about 50 ohm, so the mid tap is near 200 ohm
XR1 VREFN T1 VSS rppd w=8u l=1.3u b=0
XR2 T1 T2 VSS rppd w=8u l=1.3u b=0
XR3 T2 T3 VSS rppd w=8u l=1.3u b=0
XR4 T3 T4 VSS rppd w=8u l=1.3u b=0
XR5 T4 T5 VSS rppd w=8u l=1.3u b=0
XR6 T5 T6 VSS rppd w=8u l=1.3u b=0
XR7 T6 T7 VSS rppd w=8u l=1.3u b=0
XR8 T7 T8 VSS rppd w=8u l=1.3u b=0
XR9 T8 T9 VSS rppd w=8u l=1.3u b=0
XR10 T9 T10 VSS rppd w=8u l=1.3u b=0
XR11 T10 T11 VSS rppd w=8u l=1.3u b=0
XR12 T11 T12 VSS rppd w=8u l=1.3u b=0
XR13 T12 T13 VSS rppd w=8u l=1.3u b=0
XR14 T13 T14 VSS rppd w=8u l=1.3u b=0
XR15 T14 T15 VSS rppd w=8u l=1.3u b=0
XR16 T15 VREFP VSS rppd w=8u l=1.3u b=0

* decoupling on the comparator taps, 2 pF each
XC2 T2 VSS cap_cmim w=36.5u l=36.5u
XC3 T3 VSS cap_cmim w=36.5u l=36.5u
XC4 T4 VSS cap_cmim w=36.5u l=36.5u
XC5 T5 VSS cap_cmim w=36.5u l=36.5u
XC6 T6 VSS cap_cmim w=36.5u l=36.5u
XC7 T7 VSS cap_cmim w=36.5u l=36.5u
XC8 T8 VSS cap_cmim w=36.5u l=36.5u
XC9 T9 VSS cap_cmim w=36.5u l=36.5u
XC10 T10 VSS cap_cmim w=36.5u l=36.5u
XC11 T11 VSS cap_cmim w=36.5u l=36.5u
XC12 T12 VSS cap_cmim w=36.5u l=36.5u
XC13 T13 VSS cap_cmim w=36.5u l=36.5u
XC14 T14 VSS cap_cmim w=36.5u l=36.5u
.ends
