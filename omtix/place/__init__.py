"""The exact placer and its independent geometry checker."""
