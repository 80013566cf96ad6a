# Entry point for python -m ifsense

from ifsense.cli import main

raise SystemExit(main())
