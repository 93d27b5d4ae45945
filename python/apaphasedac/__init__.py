"""apaphasedac: sizing, measurements and the tester's trim procedure."""
