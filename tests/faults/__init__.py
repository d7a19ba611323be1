"""Deliberate test faults: planted by the tests into copies of what piecegrid writes (data.py) and of its code
(the .patch files), never into the product or the working tree. See tests/test_faults.py and
tests/test_patches.py."""
