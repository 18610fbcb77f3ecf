"""cellar-watch: low-voltage characterisation and QA of sky130_fd_sc_hd sequential cells."""
__version__ = "0.1.0"
