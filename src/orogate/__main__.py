from orogate.cli import main

raise SystemExit(main())
