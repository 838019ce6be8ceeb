# Self-test with the chain offset of the other sign

A test case of scripts/datasheet.py, which names this record and checks only that it exists.
