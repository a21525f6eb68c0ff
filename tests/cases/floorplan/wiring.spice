* extracted wiring of a slice array, cut down: DP to S, to DN and to G6
.subckt cut S DP DN G6
X0 S G6 DP S sg13_lv_nmos w=0.55u l=4u
C0 DP S 3.0e-15
C1 S DP 1.5e-15
C2 DP DN 0.25e-15
C3 G6 DP 0.5e-15
C4 DN S 9.0e-15
.ends
