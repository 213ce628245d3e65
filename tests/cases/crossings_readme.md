# Title

Text before.

<!-- crossings begin -->
| old table |
<!-- crossings end -->

Text after.
