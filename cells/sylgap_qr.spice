* sylgap npn array and core resistors
.subckt sylgap_qr vss na nb nc ne2

* Q1, the centre position, diode-connected at na
XQ1_01 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_02 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_03 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_04 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_05 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_06 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_07 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_08 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_09 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_10 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_11 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_12 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_13 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_14 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_15 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA
XQ1_16 na na vss vss npn13G2 Nx=1 selft=0     ; unit npn, 16 share 4 uA

* Q2, the eight outer positions, at the foot of R1
XQ2_001 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_002 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_003 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_004 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_005 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_006 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_007 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_008 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_009 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_010 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_011 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_012 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_013 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_014 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_015 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_016 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_017 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_018 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_019 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_020 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_021 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_022 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_023 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_024 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_025 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_026 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_027 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_028 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_029 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_030 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_031 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_032 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_033 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_034 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_035 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_036 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_037 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_038 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_039 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_040 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_041 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_042 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_043 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_044 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_045 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_046 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_047 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_048 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_049 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_050 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_051 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_052 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_053 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_054 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_055 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_056 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_057 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_058 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_059 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_060 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_061 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_062 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_063 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_064 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_065 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_066 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_067 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_068 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_069 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_070 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_071 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_072 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_073 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_074 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_075 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_076 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_077 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_078 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_079 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_080 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_081 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_082 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_083 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_084 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_085 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_086 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_087 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_088 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_089 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_090 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_091 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_092 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_093 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_094 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_095 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_096 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_097 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_098 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_099 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_100 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_101 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_102 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_103 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_104 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_105 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_106 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_107 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_108 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_109 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_110 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_111 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_112 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_113 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_114 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_115 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_116 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_117 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_118 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_119 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_120 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_121 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_122 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_123 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_124 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_125 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_126 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_127 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1
XQ2_128 ne2 ne2 vss vss npn13G2 Nx=1 selft=0  ; unit npn, 128 for 8:1

* R1 from nb to ne2, ten segments in series
XR1_01 nb r1_1 vss rppd w=1u l=5u b=0         ; unit segment, about 1.35 kOhm
XR1_02 r1_1 r1_2 vss rppd w=1u l=5u b=0       ; unit segment, about 1.35 kOhm
XR1_03 r1_2 r1_3 vss rppd w=1u l=5u b=0       ; unit segment, about 1.35 kOhm
XR1_04 r1_3 r1_4 vss rppd w=1u l=5u b=0       ; unit segment, about 1.35 kOhm
XR1_05 r1_4 r1_5 vss rppd w=1u l=5u b=0       ; unit segment, about 1.35 kOhm
XR1_06 r1_5 r1_6 vss rppd w=1u l=5u b=0       ; unit segment, about 1.35 kOhm
XR1_07 r1_6 r1_7 vss rppd w=1u l=5u b=0       ; unit segment, about 1.35 kOhm
XR1_08 r1_7 r1_8 vss rppd w=1u l=5u b=0       ; unit segment, about 1.35 kOhm
XR1_09 r1_8 r1_9 vss rppd w=1u l=5u b=0       ; unit segment, about 1.35 kOhm
XR1_10 r1_9 r1_10 vss rppd w=1u l=5u b=0      ; unit segment, about 1.35 kOhm
* Ten segments in parallel add a tenth of a segment, which sets the PTAT share of the slope.
XR1_P1 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P2 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P3 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P4 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P5 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P6 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P7 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P8 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P9 r1_10 ne2 vss rppd w=1u l=5u b=0       ; unit segment, ten in parallel
XR1_P10 r1_10 ne2 vss rppd w=1u l=5u b=0      ; unit segment, ten in parallel

* R2 from nc to vss, 114 segments in series
XR2_001 nc r2_1 vss rppd w=1u l=5u b=0        ; unit segment, 114 for about 154 kOhm
XR2_002 r2_1 r2_2 vss rppd w=1u l=5u b=0      ; unit segment, 114 for about 154 kOhm
XR2_003 r2_2 r2_3 vss rppd w=1u l=5u b=0      ; unit segment, 114 for about 154 kOhm
XR2_004 r2_3 r2_4 vss rppd w=1u l=5u b=0      ; unit segment, 114 for about 154 kOhm
XR2_005 r2_4 r2_5 vss rppd w=1u l=5u b=0      ; unit segment, 114 for about 154 kOhm
XR2_006 r2_5 r2_6 vss rppd w=1u l=5u b=0      ; unit segment, 114 for about 154 kOhm
XR2_007 r2_6 r2_7 vss rppd w=1u l=5u b=0      ; unit segment, 114 for about 154 kOhm
XR2_008 r2_7 r2_8 vss rppd w=1u l=5u b=0      ; unit segment, 114 for about 154 kOhm
XR2_009 r2_8 r2_9 vss rppd w=1u l=5u b=0      ; unit segment, 114 for about 154 kOhm
XR2_010 r2_9 r2_10 vss rppd w=1u l=5u b=0     ; unit segment, 114 for about 154 kOhm
XR2_011 r2_10 r2_11 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_012 r2_11 r2_12 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_013 r2_12 r2_13 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_014 r2_13 r2_14 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_015 r2_14 r2_15 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_016 r2_15 r2_16 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_017 r2_16 r2_17 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_018 r2_17 r2_18 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_019 r2_18 r2_19 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_020 r2_19 r2_20 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_021 r2_20 r2_21 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_022 r2_21 r2_22 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_023 r2_22 r2_23 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_024 r2_23 r2_24 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_025 r2_24 r2_25 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_026 r2_25 r2_26 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_027 r2_26 r2_27 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_028 r2_27 r2_28 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_029 r2_28 r2_29 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_030 r2_29 r2_30 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_031 r2_30 r2_31 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_032 r2_31 r2_32 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_033 r2_32 r2_33 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_034 r2_33 r2_34 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_035 r2_34 r2_35 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_036 r2_35 r2_36 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_037 r2_36 r2_37 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_038 r2_37 r2_38 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_039 r2_38 r2_39 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_040 r2_39 r2_40 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_041 r2_40 r2_41 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_042 r2_41 r2_42 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_043 r2_42 r2_43 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_044 r2_43 r2_44 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_045 r2_44 r2_45 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_046 r2_45 r2_46 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_047 r2_46 r2_47 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_048 r2_47 r2_48 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_049 r2_48 r2_49 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_050 r2_49 r2_50 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_051 r2_50 r2_51 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_052 r2_51 r2_52 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_053 r2_52 r2_53 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_054 r2_53 r2_54 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_055 r2_54 r2_55 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_056 r2_55 r2_56 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_057 r2_56 r2_57 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_058 r2_57 r2_58 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_059 r2_58 r2_59 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_060 r2_59 r2_60 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_061 r2_60 r2_61 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_062 r2_61 r2_62 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_063 r2_62 r2_63 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_064 r2_63 r2_64 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_065 r2_64 r2_65 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_066 r2_65 r2_66 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_067 r2_66 r2_67 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_068 r2_67 r2_68 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_069 r2_68 r2_69 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_070 r2_69 r2_70 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_071 r2_70 r2_71 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_072 r2_71 r2_72 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_073 r2_72 r2_73 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_074 r2_73 r2_74 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_075 r2_74 r2_75 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_076 r2_75 r2_76 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_077 r2_76 r2_77 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_078 r2_77 r2_78 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_079 r2_78 r2_79 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_080 r2_79 r2_80 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_081 r2_80 r2_81 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_082 r2_81 r2_82 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_083 r2_82 r2_83 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_084 r2_83 r2_84 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_085 r2_84 r2_85 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_086 r2_85 r2_86 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_087 r2_86 r2_87 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_088 r2_87 r2_88 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_089 r2_88 r2_89 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_090 r2_89 r2_90 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_091 r2_90 r2_91 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_092 r2_91 r2_92 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_093 r2_92 r2_93 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_094 r2_93 r2_94 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_095 r2_94 r2_95 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_096 r2_95 r2_96 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_097 r2_96 r2_97 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_098 r2_97 r2_98 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_099 r2_98 r2_99 vss rppd w=1u l=5u b=0    ; unit segment, 114 for about 154 kOhm
XR2_100 r2_99 r2_100 vss rppd w=1u l=5u b=0   ; unit segment, 114 for about 154 kOhm
XR2_101 r2_100 r2_101 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_102 r2_101 r2_102 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_103 r2_102 r2_103 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_104 r2_103 r2_104 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_105 r2_104 r2_105 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_106 r2_105 r2_106 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_107 r2_106 r2_107 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_108 r2_107 r2_108 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_109 r2_108 r2_109 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_110 r2_109 r2_110 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_111 r2_110 r2_111 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_112 r2_111 r2_112 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_113 r2_112 r2_113 vss rppd w=1u l=5u b=0  ; unit segment, 114 for about 154 kOhm
XR2_114 r2_113 vss vss rppd w=1u l=5u b=0     ; unit segment, 114 for about 154 kOhm

* The layout rings the 12 by 12 core with 52 npn13G2 dummies, every terminal on vss. LVS
* drops them, and they are left out here and in the simulated extraction (layout/pex.tcl),
* because ngspice fails Newton on an npn13G2 in cutoff (doc/notes/layout_checks.rst).

* Two dummies at each end of both resistor rows, dropped by LVS
XRD_1 vss vss vss rppd w=1u l=5u b=0          ; end segment
XRD_2 vss vss vss rppd w=1u l=5u b=0          ; end segment
XRD_3 vss vss vss rppd w=1u l=5u b=0          ; end segment
XRD_4 vss vss vss rppd w=1u l=5u b=0          ; end segment
XRD_5 vss vss vss rppd w=1u l=5u b=0          ; end segment
XRD_6 vss vss vss rppd w=1u l=5u b=0          ; end segment
XRD_7 vss vss vss rppd w=1u l=5u b=0          ; end segment
XRD_8 vss vss vss rppd w=1u l=5u b=0          ; end segment

.ends sylgap_qr
