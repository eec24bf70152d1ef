"""Cell generators, one a file: params -> geometry, ports, subckt."""
