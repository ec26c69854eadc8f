"""jabtrim trim procedure and bench scripts."""
