"""Device extractor: sub-threshold parameters of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps."""
