* repeat: @A@ twice @A@, @B_2@; lower-case @a@ and @m.x1.mn[id] stay as they are
