* the strongarm as in the top cell, in reset (lat low) unless altered, which keeps the op off its metastable point
vlat lat 0 0
xlatch vdd 0 pre_p pre_n lat dp dn strongarm
cw_lat lat 0 4f
