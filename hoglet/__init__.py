"""Hoglet: sizing tool and layout generator for the source-switched charge pump."""
