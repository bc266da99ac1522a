from cavaz.cli import main

raise SystemExit(main())
