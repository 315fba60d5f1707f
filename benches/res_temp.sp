* res_temp: one 2 um res_xhigh_po_0p35 segment at -40, 27 and 85 C, tt models

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* 0.1 V keeps the card's voltage coefficient under 0.01 %
Vforce a 0 0.1
Xsegment a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2

.control
set num_threads=1
set rndseed=1
foreach celsius -40 27 85
  set temp = $celsius
  op
  let r_ohm = 0.1 / (-i(vforce))
  echo "r_ohm($celsius) = $&r_ohm"
end
.endc

.end
