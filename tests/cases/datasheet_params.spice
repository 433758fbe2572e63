* source and load of specs/tia3.toml, written by ocaline-sizer params
.param csource=2e-13 cload=1e-13
