* ------------------------------------------------------------------------------
* ladder.sp  reference ladder of the flash quantizer
* ------------------------------------------------------------------------------

.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 vss

* 14 segments of 1 kOhm, 14 uA from the references
* 14 kOhm in all keeps every tap under 3.5 kOhm, which settles the preamplifier kickback
* within about 40 ps, while the references supply only 14 uA.
xr1     vrefn  tap1   vss  rppd w=2u l=7.5u b=0   $ 256 Ohm/sq, 2 um wide for matching
xr2     tap1   tap2   vss  rppd w=2u l=7.5u b=0   $ matched to xr1
xr3     tap2   tap3   vss  rppd w=2u l=7.5u b=0
xr4     tap3   tap4   vss  rppd w=2u l=7.5u b=0
xr5     tap4   tap5   vss  rppd w=2u l=7.5u b=0
xr6     tap5   tap6   vss  rppd w=2u l=7.5u b=0
xr7     tap6   tap7   vss  rppd w=2u l=7.5u b=0
xr8     tap7   tap8   vss  rppd w=2u l=7.5u b=0
xr9     tap8   tap9   vss  rppd w=2u l=7.5u b=0
xr10    tap9   tap10  vss  rppd w=2u l=7.5u b=0
xr11    tap10  tap11  vss  rppd w=2u l=7.5u b=0
xr12    tap11  tap12  vss  rppd w=2u l=7.5u b=0
xr13    tap12  tap13  vss  rppd w=2u l=7.5u b=0
xr14    tap13  vrefp  vss  rppd w=2u l=7.5u b=0

.ends ladder
