* Written by vastra size: vastra size vga-fine --kit sky130A --spec specs/vga_fine.toml
.param vref=0.4 vcm=1.157 vcas=1.575
.param reference_w=5.73 reference_l=128.525
.subckt vga_fine_reference plus minus
XR plus minus 0 sky130_fd_pr__res_high_po W=reference_w L=reference_l mult=1 m=1
.ends
