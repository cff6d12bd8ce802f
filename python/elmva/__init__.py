"""ELMVA product code: the output-offset trim procedure and the measurements that the benches need."""
