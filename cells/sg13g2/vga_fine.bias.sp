* Written by vastra size: vastra size vga-fine --kit ihp-sg13g2 --spec specs/vga_fine.toml
.param vref=0.4 vcm=0.77 vcas=1.0432
.param reference_w=2 reference_l=61.875
.subckt vga_fine_reference plus minus
XR plus minus 0 rppd w='reference_w*1u' l='reference_l*1u' m=1 b=0
.ends
