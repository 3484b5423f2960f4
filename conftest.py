"""pytest from the project's root: this file puts the root on sys.path, so `pytest` and
`python3 -m pytest` both import the `mystram` package without an install step."""
