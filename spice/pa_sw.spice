.subckt pa_sw DRAIN GATE VSS
* 300 fingers of 5 um, 1.5 mm in all
* fingers must be a multiple of 4, and 240 to 360 gives 1.2 to 1.8 mm
.param fingers=300 finger_w=5 strip=0.33 row={fingers/2}
* two rows, so that each stays under the model's 1010 um width limit
* sources at both ends of a row, each 0.33 um diffusion strip shared by two fingers
xm1 DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={row*finger_w} nf={row}
+ ad={row/2*finger_w*strip} pd={row*strip}
+ as={(row/2+1)*finger_w*strip} ps={(row+2)*strip+2*finger_w}
xm2 DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={row*finger_w} nf={row}
+ ad={row/2*finger_w*strip} pd={row*strip}
+ as={(row/2+1)*finger_w*strip} ps={(row+2)*strip+2*finger_w}
.ends
