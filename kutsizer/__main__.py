from kutsizer.cli import main

raise SystemExit(main())
