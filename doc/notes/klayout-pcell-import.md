# Kit PCells missing outside the KLayout application

The first run of the layout script stopped at `import sg13g2_pycell_lib`
with `No module named 'cni'`, although KLAYOUT_PATH pointed at the kit's
KLayout tree and the Python module of KLayout was found.

Cause: the kit registers its PCell library from an autorun macro of the
KLayout application, which adds both `python/` and
`python/pycell4klayout-api/source/python/` of the kit's KLayout tree to the
search path. A plain Python interpreter runs no macro, so the second folder,
which holds `cni`, is missing.

Fix: the layout script adds both folders to `sys.path` before it imports the
library, and the make target sets KLAYOUT_PATH to the kit's KLayout tree.
