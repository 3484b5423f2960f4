"""Margin model entry point."""
import sys

from model.margins import main

sys.exit(main(sys.argv[1:]))
