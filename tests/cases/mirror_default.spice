* mirror of the divider, written by scadiv build from configs/default.toml; do not edit
* A and B: 64 npn13G2 (Nx = 1) each; R: 32 npn13G2 (Nx = 4); 68 dummies
* degeneration: 4 rppd segments in each of A and B and 8 in R, 9999.0 ohm each

.subckt mirror IIN CA CB VSS
XQR0 IIN IIN ER VSS npn13G2 Nx=4
XQR1 IIN IIN ER VSS npn13G2 Nx=4
XQR2 IIN IIN ER VSS npn13G2 Nx=4
XQR3 IIN IIN ER VSS npn13G2 Nx=4
XQR4 IIN IIN ER VSS npn13G2 Nx=4
XQR5 IIN IIN ER VSS npn13G2 Nx=4
XQR6 IIN IIN ER VSS npn13G2 Nx=4
XQR7 IIN IIN ER VSS npn13G2 Nx=4
XQR8 IIN IIN ER VSS npn13G2 Nx=4
XQR9 IIN IIN ER VSS npn13G2 Nx=4
XQR10 IIN IIN ER VSS npn13G2 Nx=4
XQR11 IIN IIN ER VSS npn13G2 Nx=4
XQR12 IIN IIN ER VSS npn13G2 Nx=4
XQR13 IIN IIN ER VSS npn13G2 Nx=4
XQR14 IIN IIN ER VSS npn13G2 Nx=4
XQR15 IIN IIN ER VSS npn13G2 Nx=4
XQR16 IIN IIN ER VSS npn13G2 Nx=4
XQR17 IIN IIN ER VSS npn13G2 Nx=4
XQR18 IIN IIN ER VSS npn13G2 Nx=4
XQR19 IIN IIN ER VSS npn13G2 Nx=4
XQR20 IIN IIN ER VSS npn13G2 Nx=4
XQR21 IIN IIN ER VSS npn13G2 Nx=4
XQR22 IIN IIN ER VSS npn13G2 Nx=4
XQR23 IIN IIN ER VSS npn13G2 Nx=4
XQR24 IIN IIN ER VSS npn13G2 Nx=4
XQR25 IIN IIN ER VSS npn13G2 Nx=4
XQR26 IIN IIN ER VSS npn13G2 Nx=4
XQR27 IIN IIN ER VSS npn13G2 Nx=4
XQR28 IIN IIN ER VSS npn13G2 Nx=4
XQR29 IIN IIN ER VSS npn13G2 Nx=4
XQR30 IIN IIN ER VSS npn13G2 Nx=4
XQR31 IIN IIN ER VSS npn13G2 Nx=4
XQA0 CA IIN EA VSS npn13G2 Nx=1
XQA1 CA IIN EA VSS npn13G2 Nx=1
XQA2 CA IIN EA VSS npn13G2 Nx=1
XQA3 CA IIN EA VSS npn13G2 Nx=1
XQA4 CA IIN EA VSS npn13G2 Nx=1
XQA5 CA IIN EA VSS npn13G2 Nx=1
XQA6 CA IIN EA VSS npn13G2 Nx=1
XQA7 CA IIN EA VSS npn13G2 Nx=1
XQA8 CA IIN EA VSS npn13G2 Nx=1
XQA9 CA IIN EA VSS npn13G2 Nx=1
XQA10 CA IIN EA VSS npn13G2 Nx=1
XQA11 CA IIN EA VSS npn13G2 Nx=1
XQA12 CA IIN EA VSS npn13G2 Nx=1
XQA13 CA IIN EA VSS npn13G2 Nx=1
XQA14 CA IIN EA VSS npn13G2 Nx=1
XQA15 CA IIN EA VSS npn13G2 Nx=1
XQA16 CA IIN EA VSS npn13G2 Nx=1
XQA17 CA IIN EA VSS npn13G2 Nx=1
XQA18 CA IIN EA VSS npn13G2 Nx=1
XQA19 CA IIN EA VSS npn13G2 Nx=1
XQA20 CA IIN EA VSS npn13G2 Nx=1
XQA21 CA IIN EA VSS npn13G2 Nx=1
XQA22 CA IIN EA VSS npn13G2 Nx=1
XQA23 CA IIN EA VSS npn13G2 Nx=1
XQA24 CA IIN EA VSS npn13G2 Nx=1
XQA25 CA IIN EA VSS npn13G2 Nx=1
XQA26 CA IIN EA VSS npn13G2 Nx=1
XQA27 CA IIN EA VSS npn13G2 Nx=1
XQA28 CA IIN EA VSS npn13G2 Nx=1
XQA29 CA IIN EA VSS npn13G2 Nx=1
XQA30 CA IIN EA VSS npn13G2 Nx=1
XQA31 CA IIN EA VSS npn13G2 Nx=1
XQA32 CA IIN EA VSS npn13G2 Nx=1
XQA33 CA IIN EA VSS npn13G2 Nx=1
XQA34 CA IIN EA VSS npn13G2 Nx=1
XQA35 CA IIN EA VSS npn13G2 Nx=1
XQA36 CA IIN EA VSS npn13G2 Nx=1
XQA37 CA IIN EA VSS npn13G2 Nx=1
XQA38 CA IIN EA VSS npn13G2 Nx=1
XQA39 CA IIN EA VSS npn13G2 Nx=1
XQA40 CA IIN EA VSS npn13G2 Nx=1
XQA41 CA IIN EA VSS npn13G2 Nx=1
XQA42 CA IIN EA VSS npn13G2 Nx=1
XQA43 CA IIN EA VSS npn13G2 Nx=1
XQA44 CA IIN EA VSS npn13G2 Nx=1
XQA45 CA IIN EA VSS npn13G2 Nx=1
XQA46 CA IIN EA VSS npn13G2 Nx=1
XQA47 CA IIN EA VSS npn13G2 Nx=1
XQA48 CA IIN EA VSS npn13G2 Nx=1
XQA49 CA IIN EA VSS npn13G2 Nx=1
XQA50 CA IIN EA VSS npn13G2 Nx=1
XQA51 CA IIN EA VSS npn13G2 Nx=1
XQA52 CA IIN EA VSS npn13G2 Nx=1
XQA53 CA IIN EA VSS npn13G2 Nx=1
XQA54 CA IIN EA VSS npn13G2 Nx=1
XQA55 CA IIN EA VSS npn13G2 Nx=1
XQA56 CA IIN EA VSS npn13G2 Nx=1
XQA57 CA IIN EA VSS npn13G2 Nx=1
XQA58 CA IIN EA VSS npn13G2 Nx=1
XQA59 CA IIN EA VSS npn13G2 Nx=1
XQA60 CA IIN EA VSS npn13G2 Nx=1
XQA61 CA IIN EA VSS npn13G2 Nx=1
XQA62 CA IIN EA VSS npn13G2 Nx=1
XQA63 CA IIN EA VSS npn13G2 Nx=1
XQB0 CB IIN EB VSS npn13G2 Nx=1
XQB1 CB IIN EB VSS npn13G2 Nx=1
XQB2 CB IIN EB VSS npn13G2 Nx=1
XQB3 CB IIN EB VSS npn13G2 Nx=1
XQB4 CB IIN EB VSS npn13G2 Nx=1
XQB5 CB IIN EB VSS npn13G2 Nx=1
XQB6 CB IIN EB VSS npn13G2 Nx=1
XQB7 CB IIN EB VSS npn13G2 Nx=1
XQB8 CB IIN EB VSS npn13G2 Nx=1
XQB9 CB IIN EB VSS npn13G2 Nx=1
XQB10 CB IIN EB VSS npn13G2 Nx=1
XQB11 CB IIN EB VSS npn13G2 Nx=1
XQB12 CB IIN EB VSS npn13G2 Nx=1
XQB13 CB IIN EB VSS npn13G2 Nx=1
XQB14 CB IIN EB VSS npn13G2 Nx=1
XQB15 CB IIN EB VSS npn13G2 Nx=1
XQB16 CB IIN EB VSS npn13G2 Nx=1
XQB17 CB IIN EB VSS npn13G2 Nx=1
XQB18 CB IIN EB VSS npn13G2 Nx=1
XQB19 CB IIN EB VSS npn13G2 Nx=1
XQB20 CB IIN EB VSS npn13G2 Nx=1
XQB21 CB IIN EB VSS npn13G2 Nx=1
XQB22 CB IIN EB VSS npn13G2 Nx=1
XQB23 CB IIN EB VSS npn13G2 Nx=1
XQB24 CB IIN EB VSS npn13G2 Nx=1
XQB25 CB IIN EB VSS npn13G2 Nx=1
XQB26 CB IIN EB VSS npn13G2 Nx=1
XQB27 CB IIN EB VSS npn13G2 Nx=1
XQB28 CB IIN EB VSS npn13G2 Nx=1
XQB29 CB IIN EB VSS npn13G2 Nx=1
XQB30 CB IIN EB VSS npn13G2 Nx=1
XQB31 CB IIN EB VSS npn13G2 Nx=1
XQB32 CB IIN EB VSS npn13G2 Nx=1
XQB33 CB IIN EB VSS npn13G2 Nx=1
XQB34 CB IIN EB VSS npn13G2 Nx=1
XQB35 CB IIN EB VSS npn13G2 Nx=1
XQB36 CB IIN EB VSS npn13G2 Nx=1
XQB37 CB IIN EB VSS npn13G2 Nx=1
XQB38 CB IIN EB VSS npn13G2 Nx=1
XQB39 CB IIN EB VSS npn13G2 Nx=1
XQB40 CB IIN EB VSS npn13G2 Nx=1
XQB41 CB IIN EB VSS npn13G2 Nx=1
XQB42 CB IIN EB VSS npn13G2 Nx=1
XQB43 CB IIN EB VSS npn13G2 Nx=1
XQB44 CB IIN EB VSS npn13G2 Nx=1
XQB45 CB IIN EB VSS npn13G2 Nx=1
XQB46 CB IIN EB VSS npn13G2 Nx=1
XQB47 CB IIN EB VSS npn13G2 Nx=1
XQB48 CB IIN EB VSS npn13G2 Nx=1
XQB49 CB IIN EB VSS npn13G2 Nx=1
XQB50 CB IIN EB VSS npn13G2 Nx=1
XQB51 CB IIN EB VSS npn13G2 Nx=1
XQB52 CB IIN EB VSS npn13G2 Nx=1
XQB53 CB IIN EB VSS npn13G2 Nx=1
XQB54 CB IIN EB VSS npn13G2 Nx=1
XQB55 CB IIN EB VSS npn13G2 Nx=1
XQB56 CB IIN EB VSS npn13G2 Nx=1
XQB57 CB IIN EB VSS npn13G2 Nx=1
XQB58 CB IIN EB VSS npn13G2 Nx=1
XQB59 CB IIN EB VSS npn13G2 Nx=1
XQB60 CB IIN EB VSS npn13G2 Nx=1
XQB61 CB IIN EB VSS npn13G2 Nx=1
XQB62 CB IIN EB VSS npn13G2 Nx=1
XQB63 CB IIN EB VSS npn13G2 Nx=1
XQD0 VSS VSS VSS VSS npn13G2 Nx=1
XQD1 VSS VSS VSS VSS npn13G2 Nx=1
XQD2 VSS VSS VSS VSS npn13G2 Nx=1
XQD3 VSS VSS VSS VSS npn13G2 Nx=1
XQD4 VSS VSS VSS VSS npn13G2 Nx=1
XQD5 VSS VSS VSS VSS npn13G2 Nx=1
XQD6 VSS VSS VSS VSS npn13G2 Nx=1
XQD7 VSS VSS VSS VSS npn13G2 Nx=1
XQD8 VSS VSS VSS VSS npn13G2 Nx=1
XQD9 VSS VSS VSS VSS npn13G2 Nx=1
XQD10 VSS VSS VSS VSS npn13G2 Nx=1
XQD11 VSS VSS VSS VSS npn13G2 Nx=1
XQD12 VSS VSS VSS VSS npn13G2 Nx=1
XQD13 VSS VSS VSS VSS npn13G2 Nx=1
XQD14 VSS VSS VSS VSS npn13G2 Nx=1
XQD15 VSS VSS VSS VSS npn13G2 Nx=1
XQD16 VSS VSS VSS VSS npn13G2 Nx=1
XQD17 VSS VSS VSS VSS npn13G2 Nx=1
XQD18 VSS VSS VSS VSS npn13G2 Nx=1
XQD19 VSS VSS VSS VSS npn13G2 Nx=1
XQD20 VSS VSS VSS VSS npn13G2 Nx=1
XQD21 VSS VSS VSS VSS npn13G2 Nx=1
XQD22 VSS VSS VSS VSS npn13G2 Nx=1
XQD23 VSS VSS VSS VSS npn13G2 Nx=1
XQD24 VSS VSS VSS VSS npn13G2 Nx=1
XQD25 VSS VSS VSS VSS npn13G2 Nx=1
XQD26 VSS VSS VSS VSS npn13G2 Nx=1
XQD27 VSS VSS VSS VSS npn13G2 Nx=1
XQD28 VSS VSS VSS VSS npn13G2 Nx=1
XQD29 VSS VSS VSS VSS npn13G2 Nx=1
XQD30 VSS VSS VSS VSS npn13G2 Nx=1
XQD31 VSS VSS VSS VSS npn13G2 Nx=1
XQD32 VSS VSS VSS VSS npn13G2 Nx=1
XQD33 VSS VSS VSS VSS npn13G2 Nx=1
XQD34 VSS VSS VSS VSS npn13G2 Nx=1
XQD35 VSS VSS VSS VSS npn13G2 Nx=1
XQD36 VSS VSS VSS VSS npn13G2 Nx=1
XQD37 VSS VSS VSS VSS npn13G2 Nx=1
XQD38 VSS VSS VSS VSS npn13G2 Nx=1
XQD39 VSS VSS VSS VSS npn13G2 Nx=1
XQD40 VSS VSS VSS VSS npn13G2 Nx=1
XQD41 VSS VSS VSS VSS npn13G2 Nx=1
XQD42 VSS VSS VSS VSS npn13G2 Nx=1
XQD43 VSS VSS VSS VSS npn13G2 Nx=1
XQD44 VSS VSS VSS VSS npn13G2 Nx=1
XQD45 VSS VSS VSS VSS npn13G2 Nx=1
XQD46 VSS VSS VSS VSS npn13G2 Nx=1
XQD47 VSS VSS VSS VSS npn13G2 Nx=1
XQD48 VSS VSS VSS VSS npn13G2 Nx=1
XQD49 VSS VSS VSS VSS npn13G2 Nx=1
XQD50 VSS VSS VSS VSS npn13G2 Nx=1
XQD51 VSS VSS VSS VSS npn13G2 Nx=1
XQD52 VSS VSS VSS VSS npn13G2 Nx=1
XQD53 VSS VSS VSS VSS npn13G2 Nx=1
XQD54 VSS VSS VSS VSS npn13G2 Nx=1
XQD55 VSS VSS VSS VSS npn13G2 Nx=1
XQD56 VSS VSS VSS VSS npn13G2 Nx=1
XQD57 VSS VSS VSS VSS npn13G2 Nx=1
XQD58 VSS VSS VSS VSS npn13G2 Nx=1
XQD59 VSS VSS VSS VSS npn13G2 Nx=1
XQD60 VSS VSS VSS VSS npn13G2 Nx=1
XQD61 VSS VSS VSS VSS npn13G2 Nx=1
XQD62 VSS VSS VSS VSS npn13G2 Nx=1
XQD63 VSS VSS VSS VSS npn13G2 Nx=1
XQD64 VSS VSS VSS VSS npn13G2 Nx=1
XQD65 VSS VSS VSS VSS npn13G2 Nx=1
XQD66 VSS VSS VSS VSS npn13G2 Nx=1
XQD67 VSS VSS VSS VSS npn13G2 Nx=1
XRA0 EA VSS VSS rppd w=2.0u l=17.515u b=3
XRA1 EA VSS VSS rppd w=2.0u l=17.515u b=3
XRA2 EA VSS VSS rppd w=2.0u l=17.515u b=3
XRA3 EA VSS VSS rppd w=2.0u l=17.515u b=3
XRB0 EB VSS VSS rppd w=2.0u l=17.515u b=3
XRB1 EB VSS VSS rppd w=2.0u l=17.515u b=3
XRB2 EB VSS VSS rppd w=2.0u l=17.515u b=3
XRB3 EB VSS VSS rppd w=2.0u l=17.515u b=3
XRR0 ER VSS VSS rppd w=2.0u l=17.515u b=3
XRR1 ER VSS VSS rppd w=2.0u l=17.515u b=3
XRR2 ER VSS VSS rppd w=2.0u l=17.515u b=3
XRR3 ER VSS VSS rppd w=2.0u l=17.515u b=3
XRR4 ER VSS VSS rppd w=2.0u l=17.515u b=3
XRR5 ER VSS VSS rppd w=2.0u l=17.515u b=3
XRR6 ER VSS VSS rppd w=2.0u l=17.515u b=3
XRR7 ER VSS VSS rppd w=2.0u l=17.515u b=3
.ends mirror
