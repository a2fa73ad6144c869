# Design

Text above the table.

<!-- results: begin -->
old table
<!-- results: end -->

Text below the table.
