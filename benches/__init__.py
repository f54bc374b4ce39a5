"""Post scripts and command benches of gavota.

signoff starts them in the project's root as python3 -m benches.NAME, so that Python takes the
gavota package from this checkout before any installed copy.
"""
