.subckt cellx vss na
X0 na vss vss vss nokit_npn nx=1
.ends cellx
