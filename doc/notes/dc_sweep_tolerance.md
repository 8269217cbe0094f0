# DC sweeps and the convergence tolerance

In a 256-code DC sweep of the TIA with ideal code currents, a few isolated codes needed gmin stepping and ended up to 0.2 LSB (0.9 mV) away from their neighbours, which reads as INL. The fallback stops at the default reltol of 1e-3, which allows about 1 mV on a 1 V node. With `.option reltol=1e-5` the same sweep gives an INL of the TIA alone within 0.005 LSB. A DC sweep that feeds DNL or INL needs reltol 1e-5 or tighter.
