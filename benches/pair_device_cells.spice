* pair_device: the cells of layout/pair_device.py as a designer writes them (pre_layout=1)
.subckt pair_dev1 D G S B
XM1 D G S B sg13_hv_nmos w=10u l=0.45u ng=1
.ends pair_dev1

.subckt pair_dev16 D G S B
XM1 D G S B sg13_hv_nmos w=160u l=0.45u ng=16
.ends pair_dev16
