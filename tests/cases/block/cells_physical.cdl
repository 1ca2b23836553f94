* Physical cells of redly_sc7, written by hand for the block LVS.
* tap_2 ties the nwell to VPWR and the substrate to VGND, so it shows only
* the rails; fills carry nothing but the rails and the wells.
.SUBCKT redly_sc7__tap_2 VGND VPWR
.ENDS
.SUBCKT redly_sc7__fill_1 VGND VNB VPB VPWR
.ENDS
.SUBCKT redly_sc7__fill_2 VGND VNB VPB VPWR
.ENDS
.SUBCKT redly_sc7__fill_4 VGND VNB VPB VPWR
.ENDS
