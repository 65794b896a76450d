# A datasheet page for the table test

Text before the table.

<!-- datasheet-table: begin -->
old table
<!-- datasheet-table: end -->

Text after the table.
