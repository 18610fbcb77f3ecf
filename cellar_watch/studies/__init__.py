"""Studies: measurements that support a stated figure or limit and are reported, never gated.

Each study is a module run as ``python -m cellar_watch.studies.<name> --build BUILD``; it uses
the characterisation spine (cellar_watch.flow) read-only and writes only under
``BUILD/<name>/``.
"""
