.subckt celly vss na
X0 na na vss vss npn13g2 nx=1
.ends celly
