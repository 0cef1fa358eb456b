* CKC from a bench driver: an ideal 20 ps edge through two kit inverters
.param period={1/4.5g} edge=20p
Vck CKS 0 PWL(0 0 10p 0 {10p+edge} {vdd} {10p+duty*period} {vdd} {10p+duty*period+edge} 0 {period} 0) r=0
Xck CKS CKC VDDB VSS bench_drv
