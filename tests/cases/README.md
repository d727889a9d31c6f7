# Test cases

hit_after_calibration.dat is a trace of the func bench at tt (schematic, `signoff sim
signoff/kokil.toml func --corner tt`), thinned by make_hit_case.py to the rows around each
edge of rst_n, clk and hit and every fiftieth row. It holds a hit edge from the calibration
before the rst_n edge that opens the integration.
