import os

# The tests build and judge the fixed sample, whatever CELLS make passes. This is set when the tests
# are collected, before any fixture of module or session scope builds anything; a test of the
# selection sets its own with monkeypatch.
os.environ["FATHOM_CELLS"] = "sample"
