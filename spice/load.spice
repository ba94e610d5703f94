* rppd, 10 um wide: 260 ohm/sq and 67 ohm um of head resistance give 250 ohm
.subckt load out vss
xr out vss vss rppd w=10u l=9.36u m=1 b=0
.ends

* Next stage: 2 pF of MIM on each output
.subckt next_stage out vss
xc out vss cap_cmim w=36.5u l=36.5u
.ends
