# Layout: parallel PCell sessions share the kit's temporary files

`make -j2 layout` from an empty build folder stopped in the second KLayout session:

```
ERROR: FileNotFoundError: [Errno 2] No such file or directory: '/tmp/via_stack_code_pre.py'
  .../sg13g2_pycell_lib/__init__.py:244
```

When it loads, the kit's PCell library writes each preprocessed module to a fixed name in Python's temporary folder (`via_stack_code_pre.py` and the like), imports it and deletes it. Two sessions at once delete each other's files. The build had passed before only because the variants already existed and were made one at a time.

## Fix

Each variant's KLayout session runs with TMPDIR set to a folder of its own (`build/layout/cells/NAME.tmp`), so parallel sessions no longer meet. Any other rule that runs the kit's PCells in parallel needs the same, and so do sessions started beside a build on the same machine.
