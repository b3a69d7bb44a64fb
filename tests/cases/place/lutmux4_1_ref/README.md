# lutmux4_1 at commit df64d8d

This folder holds lutmux4_1 as it stood at commit df64d8d, the transmission-gate tree of design
study row ref, before the cell became row i15 (reports/tune/lutmux4_1.md). The files are copies of
that commit's cells/lutmux4_1.cdl, cells/lutmux4_1.toml (with its proof record) and
cells/lutmux4_1.json (its placed layout, the placement written without the solver and routed by
the staged proof). The placer, draw and reference tests read them with `--cells` or by path, so
that they keep the layout that they were written for.
