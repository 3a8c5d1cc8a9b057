"""Runs the pre-layout comparison of the ways of regenerating a split capture: python -m study.latch_prelayout."""

import sys

from .capture import main

sys.exit(main(sys.argv[1:]))
