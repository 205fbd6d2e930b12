# test case: an empty magicrc (tests/test_make.py)
