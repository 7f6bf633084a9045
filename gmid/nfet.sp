gm/ID sweep of nfet_g5v0d10v5
.param lg=1 wg=10
Xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={wg} L={lg} nf=1 as={0.29*wg} ad={0.29*wg} ps={2*wg+0.58} pd={2*wg+0.58}
Vd d 0 1.0
Vg g 0 0
.control
foreach len 0.5 1 2 4 8
  alterparam lg = $len
  reset
  dc Vg 0.2 2.0 0.005 Vd 1.0 1.1 0.1
  let id = -i(Vd)
  wrdata gmid_nfet_$len id
end
.endc
.end
