# test case: a kit whose xschemrc gives no symbol library (tests/test_make.py)
