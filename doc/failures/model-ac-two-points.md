# An AC sweep of two linear points gives one

The filter's admittance matrix was first taken from `ac lin 2 100k 200k`. ngspice wrote a single frequency, and the bench stopped on a one-row file, because the wrdata reader needs two rows. A bare RC deck gave the same single point, while `ac lin 3 100k 200k` gives three. The deck now asks for three points and uses the first.
