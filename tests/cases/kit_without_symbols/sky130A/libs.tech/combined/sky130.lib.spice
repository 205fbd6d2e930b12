* test case: a kit folder whose files hold nothing (tests/test_make.py)
