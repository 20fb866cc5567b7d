* No photorec_ntap: every run of a photorec bench must fail on this stand-in.
