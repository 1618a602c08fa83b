* kradc stage OTA
.subckt kradc_ota VDD VSS INP INN OUTP OUTN VCMO P1 P2 P2E VBN VBCN VBCP VBP size=1 cside=5.13u
+ wpair=30u lpair=0.35u wcasn=60u lcasn=1u
* size scales the tail, cascodes and loads at their density: 1 for the back end (200 uA), 2 for
* stage 1 (400 uA). wpair, lpair, wcasn and lcasn set the input pair and the NMOS cascodes at size 1.
* The defaults are the back end's. Stage 1 takes wpair=60u lpair=0.2u lcasn=0.5u, whose pair gate
* voltage at its density lies 2 to 20 mV under the back-end pair's, so one VCMI replica serves both.
* cside is the side of Cc and of Cs: 5.13 um for 40 fF, 5.73 um for 50 fF

* tail, 10 x the 20 uA reference per size
XM0  tail VBN  VSS  VSS sg13_lv_nmos w={120u*size} l=1u ng={10*size} as={40.8p*size} ad={40.8p*size} ps={246.8u*size} pd={246.8u*size}

* input pair
XM1  x1   INP  tail VSS sg13_lv_nmos w={wpair*size} l={lpair} ng={10*size} as={wpair*0.34u*size} ad={wpair*0.34u*size} ps={(2*wpair+6.8u)*size} pd={(2*wpair+6.8u)*size}
XM2  x2   INN  tail VSS sg13_lv_nmos w={wpair*size} l={lpair} ng={10*size} as={wpair*0.34u*size} ad={wpair*0.34u*size} ps={(2*wpair+6.8u)*size} pd={(2*wpair+6.8u)*size}

* NMOS cascodes
XM3  OUTN VBCN x1   VSS sg13_lv_nmos w={wcasn*size} l={lcasn} ng={10*size} as={wcasn*0.34u*size} ad={wcasn*0.34u*size} ps={(2*wcasn+6.8u)*size} pd={(2*wcasn+6.8u)*size}
XM4  OUTP VBCN x2   VSS sg13_lv_nmos w={wcasn*size} l={lcasn} ng={10*size} as={wcasn*0.34u*size} ad={wcasn*0.34u*size} ps={(2*wcasn+6.8u)*size} pd={(2*wcasn+6.8u)*size}

* PMOS cascodes
XM5  OUTN VBCP y1   VDD sg13_lv_pmos w={100u*size} l=0.3u ng={10*size} as={34p*size} ad={34p*size} ps={206.8u*size} pd={206.8u*size}
XM6  OUTP VBCP y2   VDD sg13_lv_pmos w={100u*size} l=0.3u ng={10*size} as={34p*size} ad={34p*size} ps={206.8u*size} pd={206.8u*size}

* PMOS loads, 20 um fingers as in the replicas of kradc_bias
* Four fifths of each load sits on the CMFB node, so a replica gate error reaches the output
* common mode only 1.25 times. The fifth on VBP brings the outputs into range from any start.
XM7  y1   VBP  VDD  VDD sg13_lv_pmos w={40u*size} l=0.4u ng={2*size} as={13.6p*size} ad={13.6p*size} ps={81.36u*size} pd={81.36u*size}
XM8  y2   VBP  VDD  VDD sg13_lv_pmos w={40u*size} l=0.4u ng={2*size} as={13.6p*size} ad={13.6p*size} ps={81.36u*size} pd={81.36u*size}
XM9  y1   cmfb VDD  VDD sg13_lv_pmos w={160u*size} l=0.4u ng={8*size} as={54.4p*size} ad={54.4p*size} ps={325.44u*size} pd={325.44u*size}
XM10 y2   cmfb VDD  VDD sg13_lv_pmos w={160u*size} l=0.4u ng={8*size} as={54.4p*size} ad={54.4p*size} ps={325.44u*size} pd={325.44u*size}

* local clock complements
XINV1 p1b P1 VDD VSS sg13g2_inv_1
XINV2 p2b P2 VDD VSS sg13g2_inv_1

* drive the CMFB-side Cs switches hard
* Their PMOS devices pass about 0.75 V and open once p2eb passes about 0.35 V. An inv_1 on the
* drawn wiring got there 88 ps after P2E, after the next stage's comparators had begun to kick.
XINV3 p2eb P2E VDD VSS sg13g2_inv_4

* switched-capacitor CMFB
* Cc sits on the outputs in both phases and Cs joins it while the stage amplifies, so the loop
* stays closed through the amplify phase. Cs is refreshed to VCMO - VBP while the stage samples.
* The output common mode moves the CMFB node only by 2 (Cc + Cs) over that plus the load gates
* (about 1.3 pF per size), so Cc + Cs is kept near the 100 fF a side that settling allows.
XCCP OUTP cmfb cap_cmim w={cside} l={cside}
XCCN OUTN cmfb cap_cmim w={cside} l={cside}
XCSP sap  sbp  cap_cmim w={cside} l={cside}
XCSN san  sbn  cap_cmim w={cside} l={cside}

* refresh Cs while the stage samples
* Every switch is a transmission gate, because its nodes sit near mid-rail and a single
* device is nearly off there at 1.08 V and -40 C.
XS1N sap  P1  VCMO VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1P sap  p1b VCMO VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2N sbp  P1  VBP  VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P sbp  p1b VBP  VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3N san  P1  VCMO VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3P san  p1b VCMO VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4N sbn  P1  VBP  VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4P sbn  p1b VBP  VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* put Cs beside Cc while the stage amplifies
* The CMFB-side switches open on P2E, before the next stage's comparators latch and kick the
* outputs, so Cs leaves with the charge it had while the residue settled. Both sit at the CMFB
* node and inject only common mode. The output-side switches see the residue and stay on P2.
XS5N sap  P2  OUTP VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5P sap  p2b OUTP VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6N sbp  P2E  cmfb VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6P sbp  p2eb cmfb VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7N san  P2  OUTN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7P san  p2b OUTN VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8N sbn  P2E  cmfb VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS8P sbn  p2eb cmfb VDD sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
