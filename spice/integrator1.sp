* integrator1: lossless DDCC integrator on grounded R1, R2 and C
.subckt integrator1 IN DAC OUT VCM IB AVDD AVSS
xcore IN DAC OUT VCM IB AVDD AVSS tail_signal tail_loop int1

* Pair wells to the substrate, which extraction leaves out: each drawn well is 90.4 x 51.8 um
* (area 4677 um2, edge 284 um), taken at the 2 V it idles at with the kit's ddnwpsub figures.
xjs tail_signal AVSS cparasitic C=247.6f
xjl tail_loop AVSS cparasitic C=247.6f
.ends integrator1
