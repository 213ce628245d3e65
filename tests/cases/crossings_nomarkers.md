# Title

No markers here.
