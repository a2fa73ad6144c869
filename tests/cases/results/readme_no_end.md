# Design

Text above the table.

<!-- results: begin -->
old table

Text below the table.
